Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below was worked through as a concrete case, and the plan was changed before any
circuit was drawn. A second reading of the plan later added the cases R1 to R6. The first loop
and the changes it brought to the plan were reviewed the same way, which gave the cases L1 to L11
and P1 to P5 in the sections below, the loop at every corner gave K1 to K8 and the review of
their fixes Q1 to Q5, and the control logic with its model gave G1 to G6. In every table the last column names the test or run that
covers each case, or says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A varactor tied from the tank (held at the supply by the coil) to vctrl stays in accumulation over
       the whole window, and Kvco at 0.85 V differs about 30 times between ss and ff.
     - blocker
     - The varactor pair is AC-coupled through MIM capacitors and its tank side is biased near 1.15 V.
     - ``vco`` bench: tuning curves at every corner, rows ``range_low``, ``range_high`` and ``vco_kvco``
       (100 to 200 MHz/V at 0.85 V).
   * - F2
     - Eight bands step about 74 MHz while one count of a 256-cycle fb_clk window is 19 MHz, so the search
       can end out of reach and loss of lock restarts it without end.
     - blocker
     - 16 bands of about 43 MHz, the count resolved to one I-phase cycle through the divider's stage states,
       one of the two bracketing bands chosen (the one below the target only under a third of the other's
       distance, since the curve flattens above about 1 V at ss and 125 C).
     - Row ``vco_band_step`` (at most 45 MHz near 4.8 GHz) on the ``vco`` bench; the search on the ``logic``
       bench and its fault (the band search ending on the other band); the lock level it gives on the
       ``settle`` bench at every corner.
   * - F3
     - A target below band 0 ends there with no pump entry and no ``cal_fail``, and a reachable target at the
       window's edge is flagged.
     - major
     - The chosen band is always counted, and ``cal_fail`` is decided from the residual against the reach of
       half the window with the measured Kvco.
     - Logic bench cases; not built yet.
   * - F4
     - Power-down or bypass during run mode stops fb_clk, the search restarts, every band counts near zero
       and ``cal_fail`` sticks until reset.
     - major
     - Power-down resets the sequencer and lock detector, bypass holds the sequencer idle with loss of lock
       masked, and leaving either re-enters start-up.
     - Logic bench walking every mode order; not built yet.
   * - F5
     - The r budget allowed 2.9 to 5.9 MHz of bandwidth, and an f\ :sup:`3` table cannot see the Kvco change
       across the range or the varactor's slope at the lock point.
     - major
     - Kvco is measured in the chosen band at 0.65 and 1.05 V and the pump current set from it; r0 = 4 with
       C1 + C2 and tau2 = 0.25 us.
     - The ``settle``, ``lock`` and ``cycles`` benches set the pump code from Kvco measured at 0.65 and
       1.05 V in the chosen band, through the oscillator preset. The model rows
       ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` need the model, not built yet.
   * - F6
     - Fast and hot at low supply with passives low gives r = 2.45 and 2.13 dB of peaking with b = 20.
     - major
     - b = 40 at the design point, with every capacitance on vctrl counted in C2: C1 = 36 pF gives 43 at
       ss, 38 at tt and about 33 at ff, where the oscillator's load on vctrl rises to 0.51 pF (pending
       ``filter-ratio``).
     - Crossing runs of the model bench; not built yet.
   * - F7
     - 4 mA into the Q = 10 tank gives 0.38 V single-ended at ss, short of the divider's 0.5 V.
     - major
     - Tail sized from the loaded Q, about 6.5 mA.
     - Row ``vco_swing`` at every corner, and the ``power`` row.
   * - F8
     - A PFD of kit flip-flops resets in 120 to 415 ps over corners, so the static offset reaches 21 ps at ss.
     - major
     - A PFD of dynamic flip-flops with a designed reset delay of 100 to 200 ps, and pump matching of 2 %.
     - Row ``pfd_reset`` at every corner; ``lock_typical_phase``.
   * - F9
     - The divider tapped one output after its driver and moved the I edge by 2 to 10 ps.
     - major
     - A fifth converter on I drives the divider, with a matching dummy on Q.
     - ``iqbuf`` netlist; the ``iq`` rows after trim are not built yet.
   * - F10
     - The logic clock was timed at 75 MHz against 76.5 MHz, and the fb_clk counter had no constraint.
     - minor
     - Logic clock at 76.5 MHz, fb_clk at 170 MHz, crossings declared.
     - ``flow_setup`` and ``flow_hold``; not built yet.
   * - R1
     - Mismatch puts I and Q 5 degrees from quadrature, and no block senses duty or quadrature, so only the
       simulator could find the trim codes.
     - major
     - A duty and quadrature sensor (averaged outputs and an I/Q XOR into a comparator) that the logic searches
       against after lock; the ``iq`` bench is to use only its decisions.
     - Not built yet (pending ``iq-trim-sensor``).
   * - R2
     - With the filter held for the Kvco count the pump stays active, pushes about 220 uA into the hold and
       halves the measured Kvco.
     - major
     - The pump has an enable (``en`` of ``cp``) that steers both currents to the dummy branch; the logic
       deasserts it whenever the filter is held.
     - ``cp`` bench shows near-zero current into vctrl with ``en`` low; the bench of PFD, pump and filter with
       both clocks running is not built yet (pending ``calibration-hold-bench``).
   * - R3
     - When the reference stops in run mode, lock stays asserted because every monitor is clocked at ref/2.
     - major
     - A watchdog clocked by fb_clk clears lock and sets the loss flag when the reference stops toggling.
     - Not built yet (logic; pending ``lock-watchdog``).
   * - R4
     - The divider's stage states have no stated count direction or start, so a natural RTL reading is wrong by
       up to 15 counts.
     - major
     - The count sequence against fb_clk is written beside the state outputs in ``tspc16``; the logic subtracts
       the state read before each window.
     - Not built yet (pending ``divider-state-order``).
   * - R5
     - Supply drift after calibration moves vvar by 115 mV (11.5 MHz) and is missing from the band-step budget.
     - major
     - Carry supply drift in the band-step budget, and reduce the step or stabilise vvar.
     - Not built yet (pending ``supply-drift``). The band step is 25 to 38 MHz over the corners.
   * - R6
     - The phase-window flag is a short pulse that the logic can miss, so lock can be declared with the loop
       unsettled.
     - major
     - Specify the window in ps and hold the flag until the logic samples it, over both reference cycles.
     - Not built yet (pending ``pwin-hold``); ``pfd`` states in its netlist that pwin is a pulse.

First loop
----------

The first loop placed every block as a first transistor netlist and closed the loop at typical.
Its lock run at tt pulled in from 560 ps, overshot to -137 ps and then crept back with a time
constant near 200 ns, so it still sat at -25 ps after 660 ns (``lock_typical_phase`` read 34.8 ps
against 30 ps). For the review every netlist was read, and the blocks were run apart at tt and ss:
the oscillator with a step on vctrl, the pump into the real filter beside an ideal current source,
and short runs of the whole top level for its CPU cost. Loop gain at 3.5 MHz was then built up
from those measurements. It comes to 0.62 of the design point near lock and 0.30 to 0.51 during
pull-in, which agrees with the lock run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The pump delivers only 25 to 75 % of Icp t. Each steered node (nup, ndn) carries the junctions of
       360 source and cascode fingers, about 2.5 pF, behind switches of about 330 ohm. At code 12 a 560 ps
       lead puts 103 fC into the filter where an ideal 481 uA source puts 269 fC, and a 321 ps lead puts
       92 fC against 204 fC.
     - blocker
     - A single cascode per polarity after the DAC, with the switches at the output, shrinks the steered
       node to a few tens of fF. The dummy branch is held at vctrl by a buffer that can carry the full Icp.
     - ``pump`` bench, row ``pump_charge_gain`` ((Q(+t) - Q(-t))/(2 Icp t) at least 0.95 for t = 30 to
       600 ps at the lowest, preset and highest codes, every corner), still open after three attempts
       (0.938 at tt, 0.955 at ss, 0.892 at ff, sign-off run of ea335c0): the worst case, code 31 at 600 ps, swings vctrl past the
       window where the shared cascode holds its current. At the preset code and 300 ps the gain is near 1. Faults ``cp_dummy_sense``
       (against ``pump_offset``) and ``cp_dummy_sense_level``, both caught in the sign-off run of ea335c0.
   * - L2
     - Near lock the net charge of coincident 196 ps pulses (ss, code 16) is 11.0, 6.1 and 15.3 fC at vctrl
       0.40, 0.85 and 1.30 V. That is a static offset of 23 to 32 ps, more than ``lock_phase`` allows on its
       own. At tt the net charge crosses zero near -20 ps, close to where the lock run ends (-25 ps).
     - major
     - The fix of L1, with the dummy branch's buffer under 1 mV of offset and the up and down halves
       matched.
     - Row ``pump_offset`` (at most 10 ps over vctrl 0.40 to 1.30 V, every corner, the PFD fed by refbuf
       and the divider's output stage), met with the step converged (7.8, 9.8 and 7.1 ps at tt, ss and ff,
       sign-off run of ea335c0), after three attempts that read 12.6 ps at tt and 12.3 ps at ss with a 20 ps step;
       row ``pump_dummy_error`` (dummy node within 1 mV of vctrl);
       ``lock_typical_phase``,
       ``lock_phase``.
   * - L3
     - Writing a new pump code pulls the bias lines down, because the gates of up to 144 idle fingers dump
       their charge and only about 20 uA restores it. A step from code 12 to 16 drops the currents to 9 and
       1 uA at tt. At ss up and down still differ by 7 % after 1 us and settle after 3 us, where the
       lock-time budget allows 2 us.
     - major
     - Buffer the bias lines, or precharge the gates of the unused bits from a replica, and write the code
       while the filter is held.
     - Row ``pump_code_settle`` (within 2 % in 300 ns, every corner); ``lock_time`` (model, not built yet).
   * - L4
     - Gate oxide is overstressed. The NMOS gates used as fixed capacitance sit on the tank (centred at vdd)
       over a body at vss and see 2.3 to 3.0 V peak. Band switches that are off see 2.3 to 2.7 V from drain
       to gate, and the pair's Vgs reaches about 2.3 V at ff. An amplitude loop cannot remove the 1.8 V DC
       across the fixed capacitors.
     - blocker
     - Fixed capacitance from MIM or 5 V devices, off switch nodes biased to keep drain to gate low, and a
       swing, tank common mode or device class that keeps every 1.8 V device at 1.95 V or less.
     - ``vco`` bench, row ``vco_overstress`` (worst excess over a kit rating, at most 0 V, every corner).
   * - L5
     - The varactor's gate bias (57 kohm into about 1 pF) makes the oscillator gain a lag-lead close to the
       loop bandwidth. A 20 mV step on vctrl gives 100 MHz/V at once and 137 MHz/V after about 50 ns, so
       Kvco at 3.5 MHz is 0.86 of its static value with -10 degrees of phase. vvar comes from the bias
       ladder (69 kohm, 1 MHz corner) and adds a tail of 230 to 290 ns, which is the slow creep of the lock
       run.
     - major
     - Move the bias pole at least ten times above the bandwidth (a smaller bias resistor or a larger
       coupling capacitor), and stiffen vvar with a buffer or a much larger decoupling capacitor.
     - Row ``vco_kvco_step`` (Kvco over 5 to 25 ns after a 20 mV step over its settled value, at least 0.95,
       every corner).
   * - L6
     - C2 (0.78 pF) was sized without the other loads on vctrl: the oscillator (0.35 to 0.49 pF), the idle
       pump (0.22 pF) and the varactor n-wells (an estimated 0.1 to 0.95 pF that the kit's model leaves
       out). b is then 13 to 23 instead of 40, and the fast-hot crossing peaks at 2.17 dB, which undoes F6.
       The design point script also assumed R = 8 kohm and Iu = 22.5 uA where the netlists have 6.39 kohm
       and 28.7 uA (tau2 0.20 us rather than 0.25 us).
     - major
     - C2 counts every load on vctrl, the n-well junction is estimated from the kit's diode model and the
       drawn well, and R, C1, Iu and the loads are taken from bench measurements.
     - ``model/design_point.py`` reads R, C1 and the vctrl loads measured by the ``lpf``, ``vco`` and
       ``pump`` benches; rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` (model, not built yet).
   * - L7
     - Supply pushing is -133 MHz/V through the tail reference and -94 MHz/V through vvar (7/11 of vdd). A
       90 mV drift after calibration then moves the oscillator by 20 MHz, while the plan's band budget
       allowed 11.5 MHz, and band 7 reaches only 50 MHz above its frequency at 0.85 V.
     - major
     - Reference the tail current and vvar away from vdd.
     - Row ``drift_margin_v`` on the ``vco`` bench; pending ``supply-drift`` while it is not built.
   * - L8
     - The plan estimated 25 minutes a corner for the lock run. The first loop has 4157 equations and takes
       6.6 to 6.8 s of CPU per simulated ns, so its 660 ns run took about 75 minutes and CI 93 minutes,
       against an aim of 30 minutes and a limit of 120. KLU from a known start state saves about a fifth.
     - major
     - A loop at its design point settles in about 300 ns, run with KLU from a known start state. At every
       corner the settling run and ten transistor cycles stand in for the whole run, which is kept at
       typical.
     - CPU time of the ``lock``, ``settle`` and ``cycles`` runs recorded in the README; CI time.
   * - L9
     - The cp, lpf, iqdiv, iqbuf, tspc16 and refbuf benches ran at no corner and had no rows, so nothing in
       CI guarded L1 to L3. The README's figures came from an older commit, and two pending reasons were
       out of date: the crossings (tspc16 and iqdiv had been run there) and ``lock_typical_phase``, whose
       reason expected 140 to 280 ps while CI read 34.8 ps.
     - major
     - Give each block a row on its shortest bench at every corner, and refresh the figures from the CI run
       of the commit that lands.
     - Project rows on each block's shortest bench at every corner: ``pfd_reset``, ``pfd_pd_clear``,
       ``tspc16_fmax``, ``refbuf_edge``, ``refbuf_delay``, ``iqdiv_fmax``, ``lpf_hold_settle``,
       ``lpf_hold_level`` and ``lpf_leak``. README figures from the CI run of the commit that lands.
   * - L10
     - With vctrl fixed the tank frequency falls by 3.6 MHz over about 200 ns after start-up. A frequency
       read 3 to 5 ns after start (the ``vco`` bench and the lock preset) is high by the equivalent of
       about 26 mV on vctrl.
     - minor
     - Read frequencies once the drift has settled, and let calibration count only after that.
     - The ``vco`` bench and the preset read frequencies after one start-up wait. The logic's wait after a
       band change is not built yet.
   * - L11
     - The whole top level has more than one DC solution. One operating point left a PFD flip-flop at
       mid-rail and another solver left a divider stage there, which moved the first feedback edge and
       changed the entire run.
     - major
     - pd resets the PFD and the gate resets the divider, so both start in known states. Every loop bench
       starts from pd released instead of from an operating point.
     - ``pd`` of the PFD resets both flip-flops and the divider's gate resets its stages. The ``lock``,
       ``settle`` and ``cycles`` benches start from pd released.

Changes to the plan
-------------------

The fixes for L1 to L11 were written into the plan, and the changed plan was reviewed once more
against the specification, its limits and the earlier findings. Each case was worked by arithmetic
and by short device runs on the first-cut oscillator.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With C1 = 31 pF, C2 and the loads together must come to 0.775 pF, yet the loads on vctrl alone are
       0.75 to 1.74 pF. The MIM shunt would have to be +0.03 to -0.97 pF, and b lands anywhere from 13 to
       41 depending on an n-well that is not measured. At b = 13 to 18 the ff bandwidth reaches 4.76 to
       4.95 MHz and the fast-hot crossing peaks at 2.23 dB.
     - major
     - Size C1 from the measured loads as 40 (C2 + loads), about 45 to 70 pF, with R = tau2/C1 and Icp up
       to about 1.2 mA (about 2 mW). Each varactor side sits in one n-well.
     - Filter with C1 = 36 pF and R = 5.33 kohm (R C1 = 0.25 us at ss), 43 times C2 and the loads at ss but
       only 38 at tt and 33 at ff (pending ``filter-ratio``); ``pump`` DAC to 0.91 mA at tt and 1.13 mA at ff; bandwidth and peaking
       rows through the model (not built yet); the crossing in the crossings document made by
       ``make crossings``, whose misses stay on the pending list under ``corner-crossings``.
   * - P2
     - A critically damped loop (wn = 2/tau2 = 8 Mrad/s) started 500 ps off is still at -66 ps after
       300 ns and comes inside 30 ps only after 474 ns. The typical run with its last ten cycles therefore
       needs 500 to 650 ns, about 60 minutes of CPU, not 300 ns. On 2 cores the other benches as built
       (96 oscillator decks that each wait out the start-up drift, and three ten-cycle runs with whole-top
       presets) would take CI past its limit.
     - major
     - Budget the typical run at about 650 ns. One oscillator deck per corner reads every band after a
       single wait, presets come from the oscillator with its real loads, and the ten-cycle run follows a
       held pre-roll. CI stays under 90 minutes on 8 cores and 180 minutes of CPU.
     - The ``lock`` run at tt to about 650 ns with KLU from a reset; ``settle`` at every corner;
       ``cycles`` after a held pre-roll; CPU times in the README.
   * - P3
     - A floor of 90 % delivered charge at 30 ps cannot hold together with a 10 ps offset, because the
       fraction is 1 - t_os/t. The 90 % pump floor with the 0.9 floor on step Kvco also allows r = 3.08,
       about 3.0 MHz at ss against the 3.0 MHz limit, which a calibration from static slopes cannot see.
     - major
     - Measure charge gain differentially as (Q(+t) - Q(-t))/(2 Icp t) with a floor of 0.95, and require
       Kvco over 5 to 25 ns after a step to be at least 0.95 of its static value. The design point and
       the model use the delivered gain and the dynamic Kvco.
     - Rows ``pump_charge_gain`` (0.95) and ``vco_kvco_step`` (0.95). The design point and the model use
       the delivered gain and the dynamic Kvco.
   * - P4
     - While the tank sits at vdd no 1.8 V device can keep every terminal pair under 1.95 V, because the
       pair's gate and drain reach vdd + A over a grounded body. The kit rates nfet_01v8 at 0 to 1.95 V
       for Vds and Vgs and -1.95 to +0.3 V for Vbs. In the first cut the pair reaches a Vgs of 2.03 V at
       ff in band 0, the fixed-capacitance gates 2.85 V and the off band switches 2.65 V to their gates.
     - blocker
     - State the rule as the kit's ratings per terminal pair (Vgs, Vgd, Vds, Vbs). Hold the swing between
       0.5 V at ss and about 0.85 V at ff through the tail reference or an amplitude loop, re-bias the
       off switch nodes, and take the fixed capacitance off 1.8 V gates.
     - Row ``vco_overstress`` at every corner.
   * - P5
     - With fixed capacitance from MIM alone (about 70 % of the tank together with the band bank), every
       band moves about -4 % at ss and +4 % at ff. A coverage of 4.50 to 5.15 GHz at tt then ends near
       4.96 GHz at ss and starts near 4.69 GHz at ff, which leaves 60 and 10 MHz before any other shift.
     - major
     - Build the fixed part from the kit's 5 V devices in inversion. Their gate capacitance moves about
       5 % against the MIM bank and keeps 96 % of its value at the trough of the swing at ss, for 2.8
       times the area. The other way out is to widen the coverage to about 4.30 to 5.40 GHz.
     - Rows ``range_low``, ``range_high`` and ``band_overlap`` at every corner.

Corners
-------

The repaired loop, locked on transistors at every corner, was reviewed once more against the
specification, the plan and the earlier findings, by arithmetic on the project's own figures and by
runs of the ``vco`` bench at ss, 1.71 V and -40 C and at tt at -40 and 125 C. The fixes were then
read by one more reviewer (Q1 to Q5). Rows named below are in the sign-off configuration; what is
not built yet stands on the pending list under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The kit's xhigh_po has no temperature coefficient in ngspice, so R C1 is 1.0, 0.78 and 0.58 of its
       ss value at ss, tt and ff. With Icp R fixed, r falls to 2.3 at ff and peaks 2.03 dB, and holding
       r at 4 by the pump code instead gives 6.8 MHz. No pump code meets both.
     - blocker
     - tau2 is trimmed. The logic times ``rccal``, a replica of 12 R charging 12 pF to two thirds of the
       supply, and sets ``rtrim``, which scales the filter's R and the pump reference's R together, so Icp
       R stays fixed.
     - Rows ``rccal_tau2`` and ``rccal_lsb`` at every corner and at the four crossings (the crossings
       document); the pump, filter and loop rows run at each corner's trim code. Bandwidth and peaking
       through the model are on the pending list (``model``).
   * - K2
     - The band and pump code are chosen once. Band 9 at 0.85 V moves -68 MHz from -40 to 125 C at tt,
       and with the supply 90 mV up a part calibrated cold needs about 1.40 V when hot, outside the window.
     - major
     - The bandgap sits in the bias block. vvar follows its output, which falls with temperature by a
       PNP's Vbe slope (about -1.65 mV/K delivered at tt), and the oscillator's amplitude loop takes the
       bandgap's current, so neither follows vdd.
     - Row ``drift_margin`` (the ``drift`` bench) at every corner: band and lock voltage chosen at each
       of (-40 C, 1.71 V), (125 C, 1.89 V), (-40 C, 1.89 V) and (125 C, 1.71 V), read again at the
       opposite extremes, both ways.
   * - K3
     - At ss, 1.71 V and -40 C the oscillator does not start, because the amplitude loop's comparing pair
       leaves its sink in triode, and the ``vco`` bench still read range rows from a dead tank.
     - blocker
     - A PMOS comparing pair steers the reference into the tail diode, which leaves headroom at the
       coldest and lowest supply. The ``vco`` bench withholds every figure read from a band whose swing is
       short of 0.5 V.
     - Rows ``vco_start_swing`` and ``vco_start_time`` (the ``vco_start`` deck) at every corner and at -40
       and 125 C; the ``vco`` bench's gated readings at the corners and crossings.
   * - K4
     - The lock, cycles and settle benches shared one oscillator preset per corner through a cache in the
       run folder, so a row did not stand on its own run.
     - major
     - Each bench computes its own preset, made cheap: the oscillator alone with its real loads, started
       near its amplitude, read over few cycles. The typical lock run stops once it has settled.
     - The sign-off run's CPU time, bench by bench, in the README; pending ``ci-cpu-time`` while over
       budget.
   * - K5
     - Power-down has no row. The oscillator's mid-supply divider, the hold ladder and ref_logic's fanout
       draw about 44 uA of the 50 uA before leakage.
     - major
     - Enables on every static path: the oscillator's mid-supply divider opens while en is low, the hold
       ladder opens at both ends while released, and refbuf's ungated copy for the logic's clock is
       halved. The logic releases the hold in power-down.
     - Row ``pd_current`` (the ``pdcur`` deck, the whole top level in power-down) at every corner; the
       ``logic`` bench for the levels the logic drives.
   * - K6
     - The design point took the worst large-signal charge gain as the loop's small-signal gain, and the
       pump's offset row was read at code 14 while calibration picks other codes.
     - minor
     - The design point takes the pump's small-signal delivered gain at the codes calibration picks, and
       the offset is read worst over those codes.
     - Row ``pump_offset`` over codes 13 and 17; ``model/design_point.py``.
   * - K7
     - Pending reasons and notes that were no longer true, and notes that named runs by folders on one
       machine.
     - minor
     - Reasons kept true, runs named by command and commit.
     - Review of the pending list at each landing; every note names its runs by command and commit.
   * - K8
     - Reference bypass has no transistor row.
     - minor
     - A bypass deck with the oscillator off.
     - Rows ``byp_phase``, ``byp_ratio`` and ``byp_duty`` (the ``bypass`` deck) at every corner.
   * - Q1
     - The pump's reference current also sets its cascode bias drops. Trimming R by up to 1.72 times
       lowers that current as much, and the drop across the DAC sources falls to 0.09 V at ff.
     - major
     - The pump's self-bias resistors carry the filter's three upper trim segments in proportion, so
       every drop holds within three trim steps.
     - The ``pump`` bench at each corner's trim code, found by the logic's search over ``rccal``.
   * - Q2
     - 64 logic cycles is shorter than the bandgap's start-up, and the first count can be taken on a tank
       that is barely running.
     - major
     - The oscillator is enabled on ``vref_ok`` and the first count waits 40 logic cycles more, also after
       power-down or bypass.
     - ``logic`` bench start-up and mode cases; ``vco_start`` rows; rows ``vref_ok_time``,
       ``vref_ok_vout``, ``vref_ok_iout`` and ``vref_ok_pd`` (the ``vref`` bench) for the bandgap's ready
       flag, a timer started by the core's current.
   * - Q3
     - An I xor Q average mixes the gate's edge imbalance and the duty into the quadrature reading.
     - major
     - I xor Q against I xnor Q from one matched cell, inputs swapped on alternate decisions, a duty
       decision of 0.1 %, dummy taps on the n phases.
     - The logic's trim search combines swapped decision pairs (``logic`` bench). The sensor itself is
       not built yet (pending ``iq-trim-sensor``).
   * - Q4
     - A replica timed to 0.25 us gives 18 to 19 counts, so one count is 5.3 %, and a 4-bit trim steps up
       to 4.8 %.
     - minor
     - At least 75 logic cycles a timing (84 at the target) and a 5-bit trim of 2.4 % steps.
     - Rows ``rccal_tau2`` and ``rccal_lsb``.
   * - Q5
     - In bypass the divider's latches switch on both reference edges, so I and Q sit 180 degrees times
       the reference's duty apart.
     - major
     - The logic divides the reference by two in a flip-flop, and that 50 % clock drives the divider.
     - Rows ``byp_phase``, ``byp_ratio`` and ``byp_duty`` with the reference at 45 and 55 % duty.

Logic
-----

The control logic, the real-number model and the start-up, reference and mode repairs were read
against the specification, the plan and the earlier findings. The ``vco`` bench was rerun at ss and
ff, the logic bench, a Verilator lint and a Yosys synthesis were run, and the loop was worked through
the design-point script's closed-loop function with the tuning curves of the ``vco`` bench.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Calibration took Kvco as the slope from 0.65 to 1.05 V, but the tuning curve bends, and the
       other way at each corner. The band rule puts the lock anywhere from 0.62 to 0.95 V, so the loop's
       gain ran 0.81 to 1.36 times the design at ss and 0.57 to 1.03 at ff (r 2.3 to 5.5), and by the
       design-point script ss locked at 0.62 V gave 5.13 MHz and ff 2.23 MHz with 2.09 dB.
     - blocker
     - The pump code is taken from D_lock = sqrt(D^2 + 8 C E), the slope over 0.4 V of the parabola
       through the counts at 0.65, 0.85 (doubled) and 1.05 V where it reaches the target, computed by a
       sequential multiply, root and divide in about 42 logic cycles. Counts that do not rise over both
       halves, a parabola that never reaches the target or a D_lock outside D / 4 to 4 D set
       ``cal_fail``. The reach uses the parabola towards the flattening end. The transistor benches'
       preset takes Kvco the same way.
     - ``logic`` bench: the written code against the model's curve at 147, 150 and 153 MHz, at band
       edges and with the band forced to lock at 0.62 to 0.95 V, at every corner's case file, and the
       code block alone on chosen counts. The ``model`` bench: bandwidth and peaking over every band, code
       and lock level that calibration leaves at 147 to 153 MHz in 0.5 MHz steps, at every corner
       (rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking``).
   * - G2
     - The pump rows were read at codes 13 and 17 while calibration with the present oscillator writes
       about 15 to 20 at tt, 24 to 26 at ss and 16 to 18 at ff, so the offset was unmeasured where the
       part runs (9.75 ps at code 13 at ss against 10).
     - major
     - The offset is read worst over codes 12, 17, 22 and 28 and vctrl 0.40, 0.85 and 1.30 V, and the
       design point's small-signal gain is the worst over the same codes at ss (1.166, at code 22). The
       circuit is unchanged: 8.24, 9.81 and 6.99 ps at tt, ss and ff, worst at code 12.
     - Row ``pump_offset`` (``pump_offset`` bench) and ``small_gain_min`` of the ``pump`` bench, both over
       codes 12 to 28; ``model/design_point.py``; fault ``cp_dummy_sense``.
   * - G3
     - The logic bench's case files came from logs of several commits, the oscillator's from one before
       the bandgap wiring and the start-up repair, with every band's 0.65 and 1.05 V points copied from
       one band's shape, so the model could not show G1.
     - major
     - The ``model`` bench fits every case value at its corner from its own decks, reading each band's
       curve from 0.50 to 1.15 V from ramps up and down. ``scripts/write_cases.py`` writes the case files
       from that bench with the commit and a digest of ``ip/``, and the logic bench fails on a case file
       whose digest is not that of the present ``ip/``.
     - ``model`` bench at tt, ss and ff; the logic bench's digest check (``tests/test_cases.py``).
   * - G4
     - The start-up deck's operating point with en low failed Newton at tt and -40 C, and the gmin
       stepping that followed drove the kit varactor's log(cosh) term out of range, so one of six
       start-up runs was void. No run showed the bandgap and oscillator coming up from the supply.
     - major
     - The ``vco_start`` deck has no operating point. It ramps every supply from zero over 1 us through
       1 ohm (``uic``), with bias_pd low, so the bandgap starts from the ramp. The sequencer's
       synchroniser and state flops (kit cells, 75 MHz clock) raise en two to three cycles after
       vref_ok, with vctrl held at 0.85 V through the hold resistance onto C1 and the divider enabled
       with en.
     - Rows ``vco_start_swing`` and ``vco_start_time`` (the ``vco_start`` deck) at every corner and at
       -40 and 125 C, all six runs measured.
   * - G5
     - Lock waited for a clean window with no timeout, so a loop that never settles left ``lock``,
       ``lol`` and ``cal_fail`` all low. ``afe_pd`` from the logic drove nothing in the top level.
     - minor
     - Every entry to ACQUIRE starts a 1023-cycle wait, after which the sequence stops with
       ``cal_fail`` high, the pump off and the filter held. A restart would repeat the same band and
       code, so a lasting fault would cycle with every flag low. The top level's power-down port of
       refbuf, pfd and rccal is ``afe_pd``. The model's cold start reports the time to settle within
       30 ps beside the lock time.
     - ``logic`` bench case of a loop whose feedback edges stay outside the window; the ``model`` bench's
       ``settle_time_us`` beside ``lock_time_us``.
   * - G6
     - Near lock the PFD and pump gave 1.2 to 1.4 times Icp, and held codes moved the bandwidth
       over temperature.
     - major
     - Both are read (pump bench, ``held`` bench). The mend is open.
     - ``small_gain_*``; ``held`` rows.
