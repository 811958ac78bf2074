def feedback_stage(out3, fb_clk, supply, suffix=""):
    """tspc16's last output inverter, its state buffer and its feedback driver, at the divider's sizes.

    Benches that stand in for the divider drive fb_clk through these devices. A kit buffer in their
    place gave fb_clk a 119 ps rise at ss against 44 ps from the divider. The PFD acts later on the
    slower edge, and the settled phase moved 27 ps towards the feedback leading.
    """
    outb3, state3, fbm = (f"{name}{suffix}" for name in ("outb3", "state3", "fbm"))
    return [
        f"xpo{suffix} {outb3} {out3} {supply} {supply} sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58",
        f"xno{suffix} {outb3} {out3} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88",
        f"xps3{suffix} {state3} {outb3} {supply} {supply} sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        f"xns3{suffix} {state3} {outb3} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        f"xpd1{suffix} {fbm} {outb3} {supply} {supply} sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.36 as=0.73 pd=3.08 ps=5.58",
        f"xnd1{suffix} {fbm} {outb3} 0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=10.58",
        f"xpd2{suffix} {fb_clk} {fbm} {supply} {supply} sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74",
        f"xnd2{suffix} {fb_clk} {fbm} 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58",
        # keeper gates on outb3, the state buffer's load and the wire inside the divider
        f"cw_outb3{suffix} {outb3} 0 2f", f"cw_state3{suffix} {state3} 0 5f", f"cw_fb_clk_div{suffix} {fb_clk} 0 5f",
    ]
