Clavenn pfd bench: reset pulse, lead and lag widths, frequency detection, phase window, power-down

.include ../ip/pfd.sp
.include ../ip/cp.sp
.include ../ip/vref.sp
.include ../ip/bias.sp

.param edge=50p

vsup vdd 0 {vdd}

* pwin_clr is held low in these cases, so any window pulse stays on pwin.

* Clock driver: pulse source through a series resistor into a kit buf_4. Both inputs
* carry the same wire load so that coincident sources give coincident edges.
.subckt pfd_bench_clock out vdd delay=1n cycle=6.6667n
vsrc src 0 pulse(0 {vdd} {delay} {edge} {edge} {cycle/2-edge} {cycle})
rsrc src in 500
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_4
cw_clk out 0 8f
.ends pfd_bench_clock

* Power-down driver: a logic output. pd is high from the start, so the
* operating point has both flip-flops reset, and falls before the first clock edge.
.subckt pfd_bench_pd out vdd t1=0.5n t2=100n t3=200n
vsrc src 0 pwl(0 {vdd} {t1} {vdd} {t1+50p} 0 {t2} 0 {t2+50p} {vdd} {t3} {vdd} {t3+50p} 0)
rsrc src in 500
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_1
cw_pd out 0 4f
.ends pfd_bench_pd

* Load: the pump at code 01011 (450 uA), fed by its bias block, with the wire loads
* of the top level. The 8 k and 31 pF hold vctrl near 0.85 V over the run.
.subckt pfd_bench_load up upb dn dnb vdd
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
xcp up upb dn dnb vdd vdd vdd 0 vdd 0 0 0 0 ibias vctrl vdd 0 cp
xbias 0 0 0 0 0 0 ibias vvar iosc vref_ok vdd 0 bias
rhold vctrl hold 8k
chold vctrl 0 31p
vhold hold 0 0.85
.ends pfd_bench_load

* Six detectors share this pd, so it is driven by a buf_4. A buf_1 into six pd pins was still
* at 0.48 V at ss when the first reference edge arrived, and that edge was lost.
.subckt pfd_bench_pd_shared out vdd
vsrc src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rsrc src in 500
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_4
cw_pd out 0 8f
.ends pfd_bench_pd_shared

xpd pd vdd pfd_bench_pd_shared

* COINCIDENT EDGES
xref_co ref_co vdd pfd_bench_clock delay=1n
xfb_co fb_co vdd pfd_bench_clock delay=1n
xdut_co ref_co fb_co pd 0 up_co upb_co dn_co dnb_co pwin_co vdd 0 pfd
xload_co up_co upb_co dn_co dnb_co vdd pfd_bench_load

* REFERENCE LEADS BY 300 PS
xref_ld ref_ld vdd pfd_bench_clock delay=1n
xfb_ld fb_ld vdd pfd_bench_clock delay=1.3n
xdut_ld ref_ld fb_ld pd 0 up_ld upb_ld dn_ld dnb_ld pwin_ld vdd 0 pfd
xload_ld up_ld upb_ld dn_ld dnb_ld vdd pfd_bench_load

* REFERENCE LAGS BY 300 PS
xref_lg ref_lg vdd pfd_bench_clock delay=1.3n
xfb_lg fb_lg vdd pfd_bench_clock delay=1n
xdut_lg ref_lg fb_lg pd 0 up_lg upb_lg dn_lg dnb_lg pwin_lg vdd 0 pfd
xload_lg up_lg upb_lg dn_lg dnb_lg vdd pfd_bench_load

* REFERENCE LEADS BY 30 PS
xref_sm ref_sm vdd pfd_bench_clock delay=1n
xfb_sm fb_sm vdd pfd_bench_clock delay=1.03n
xdut_sm ref_sm fb_sm pd 0 up_sm upb_sm dn_sm dnb_sm pwin_sm vdd 0 pfd
xload_sm up_sm upb_sm dn_sm dnb_sm vdd pfd_bench_load

* FEEDBACK AT 100 MHZ
xref_fq ref_fq vdd pfd_bench_clock delay=1n
xfb_fq fb_fq vdd pfd_bench_clock delay=1.5n cycle=10n
xdut_fq ref_fq fb_fq pd 0 up_fq upb_fq dn_fq dnb_fq pwin_fq vdd 0 pfd
xload_fq up_fq upb_fq dn_fq dnb_fq vdd pfd_bench_load

* FEEDBACK STOPPED
xref_st ref_st vdd pfd_bench_clock delay=1n
xfb_st 0 0 0 vdd vdd fb_st sky130_fd_sc_hd__buf_4
xdut_st ref_st fb_st pd 0 up_st upb_st dn_st dnb_st pwin_st vdd 0 pfd
xload_st up_st upb_st dn_st dnb_st vdd pfd_bench_load

* POWER-DOWN CLEARS UP
* UP is left high by a stopped feedback, then pd is high from 4 to 16 ns over
* two reference edges, and falls while the reference is high.
xpd_cu pd_cu vdd pfd_bench_pd t2=4n t3=16n
xref_cu ref_cu vdd pfd_bench_clock delay=1n
xfb_cu 0 0 0 vdd vdd fb_cu sky130_fd_sc_hd__buf_4
xdut_cu ref_cu fb_cu pd_cu 0 up_cu upb_cu dn_cu dnb_cu pwin_cu vdd 0 pfd
xload_cu up_cu upb_cu dn_cu dnb_cu vdd pfd_bench_load

* POWER-DOWN CLEARS DN
xpd_cd pd_cd vdd pfd_bench_pd t2=4n t3=16n
xref_cd 0 0 0 vdd vdd ref_cd sky130_fd_sc_hd__buf_4
xfb_cd fb_cd vdd pfd_bench_clock delay=1n
xdut_cd ref_cd fb_cd pd_cd 0 up_cd upb_cd dn_cd dnb_cd pwin_cd vdd 0 pfd
xload_cd up_cd upb_cd dn_cd dnb_cd vdd pfd_bench_load

.options method=trap klu
.tran 10p 30n

* Widths are taken on the third reference cycle, edges near 14.3 ns.
.meas tran reset_s TRIG v(up_co) VAL={vdd/2} TD=13.5n RISE=1 TARG v(up_co) VAL={vdd/2} TD=13.5n FALL=1
.meas tran reset_dn_s TRIG v(dn_co) VAL={vdd/2} TD=13.5n RISE=1 TARG v(dn_co) VAL={vdd/2} TD=13.5n FALL=1
.meas tran idle_max MAX v(up_co) FROM=15n TO=20.5n
.meas tran pwin_co_max MAX v(pwin_co) FROM=5n TO=30n

.meas tran up_lead_s TRIG v(up_ld) VAL={vdd/2} TD=13.5n RISE=1 TARG v(up_ld) VAL={vdd/2} TD=13.5n FALL=1
.meas tran dn_lead_s TRIG v(dn_ld) VAL={vdd/2} TD=13.5n RISE=1 TARG v(dn_ld) VAL={vdd/2} TD=13.5n FALL=1
.meas tran up_lag_s TRIG v(up_lg) VAL={vdd/2} TD=13.5n RISE=1 TARG v(up_lg) VAL={vdd/2} TD=13.5n FALL=1
.meas tran dn_lag_s TRIG v(dn_lg) VAL={vdd/2} TD=13.5n RISE=1 TARG v(dn_lg) VAL={vdd/2} TD=13.5n FALL=1
.meas tran up_small_s TRIG v(up_sm) VAL={vdd/2} TD=13.5n RISE=1 TARG v(up_sm) VAL={vdd/2} TD=13.5n FALL=1
.meas tran dn_small_s TRIG v(dn_sm) VAL={vdd/2} TD=13.5n RISE=1 TARG v(dn_sm) VAL={vdd/2} TD=13.5n FALL=1

* complementary skew on the long pulses
.meas tran up_rise WHEN v(up_ld)={vdd/2} TD=13.5n RISE=1
.meas tran upb_fall WHEN v(upb_ld)={vdd/2} TD=13.5n FALL=1
.meas tran up_fall WHEN v(up_ld)={vdd/2} TD=13.5n FALL=1
.meas tran upb_rise WHEN v(upb_ld)={vdd/2} TD=13.5n RISE=1
.meas tran dn_rise WHEN v(dn_lg)={vdd/2} TD=13.5n RISE=1
.meas tran dnb_fall WHEN v(dnb_lg)={vdd/2} TD=13.5n FALL=1
.meas tran dn_fall WHEN v(dn_lg)={vdd/2} TD=13.5n FALL=1
.meas tran dnb_rise WHEN v(dnb_lg)={vdd/2} TD=13.5n RISE=1

* one beat period of 150 against 100 MHz
.meas tran up_avg AVG v(up_fq) FROM=8n TO=28n
.meas tran dn_avg AVG v(dn_fq) FROM=8n TO=28n

.meas tran up_hold_min MIN v(up_st) FROM=2n TO=30n
.meas tran dn_hold_max MAX v(dn_st) FROM=2n TO=30n
.meas tran window_s TRIG v(up_st) VAL={vdd/2} RISE=1 TARG v(pwin_st) VAL={vdd/2} RISE=1

* pd held from 5 to 16 ns, first edges after release at 21 ns
.meas tran up_cu_before MIN v(up_cu) FROM=2n TO=4n
.meas tran dn_cd_before MIN v(dn_cd) FROM=2n TO=4n
.meas tran up_cu_pd MAX v(up_cu) FROM=5n TO=16n
.meas tran pwin_cu_pd MAX v(pwin_cu) FROM=5n TO=16n
.meas tran dn_cd_pd MAX v(dn_cd) FROM=5n TO=16n
.meas tran pwin_cd_pd MAX v(pwin_cd) FROM=5n TO=16n
.meas tran up_cu_after MIN v(up_cu) FROM=22n TO=30n
.meas tran dn_cd_after MIN v(dn_cd) FROM=22n TO=30n

* FIGURES
.meas tran reset_ps PARAM='reset_s*1e12'
.meas tran reset_dn_ps PARAM='reset_dn_s*1e12'
.meas tran idle_up_v PARAM='idle_max'
.meas tran pwin_coincident_v PARAM='pwin_co_max'
.meas tran up_lead_ps PARAM='up_lead_s*1e12'
.meas tran dn_lead_ps PARAM='dn_lead_s*1e12'
.meas tran up_lag_ps PARAM='up_lag_s*1e12'
.meas tran dn_lag_ps PARAM='dn_lag_s*1e12'
.meas tran up_lead30_ps PARAM='up_small_s*1e12'
.meas tran dn_lead30_ps PARAM='dn_small_s*1e12'
.meas tran up_skew_rise_ps PARAM='(up_rise-upb_fall)*1e12'
.meas tran up_skew_fall_ps PARAM='(up_fall-upb_rise)*1e12'
.meas tran dn_skew_rise_ps PARAM='(dn_rise-dnb_fall)*1e12'
.meas tran dn_skew_fall_ps PARAM='(dn_fall-dnb_rise)*1e12'
.meas tran up_duty_slow_fb PARAM='up_avg/vdd'
.meas tran dn_duty_slow_fb PARAM='dn_avg/vdd'
.meas tran up_stopped_min_v PARAM='up_hold_min'
.meas tran dn_stopped_max_v PARAM='dn_hold_max'
.meas tran pwin_window_ps PARAM='window_s*1e12'
.meas tran pd_before_min_v PARAM='min(up_cu_before,dn_cd_before)'
.meas tran pd_clear_v PARAM='max(max(up_cu_pd,pwin_cu_pd),max(dn_cd_pd,pwin_cd_pd))'
.meas tran pd_release_frac PARAM='min(up_cu_after,dn_cd_after)/vdd'

.end
