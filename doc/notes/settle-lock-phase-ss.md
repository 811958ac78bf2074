# Settling run: lock_phase missed at ss

The settling run starts 540 ps ahead and ends its last ten reference cycles at 36.0 ps at ss
(sign-off run of 68a3f84), against 30. At tt it ends at 22.9 ps. Both runs undershoot to about
-95 ps near 200 ns and then creep back: at ss from -99 ps at 205 ns to -34 ps at 638 ns, at tt from
-95 ps to -21 ps.

Two attempts are recorded:

- C1 = 50 pF (R C1 = 0.344 us at ss): 46.4 ps at ss; at tt 35.2 ps with pump code 10 and 27.3 ps
  with code 27. The long time constant was the main cause (see the note on the filter's time
  constant).
- C1 = 36 pF (R C1 = 0.248 us at ss): 36.0 ps at ss, 22.9 ps at tt.

A linear model of the loop with the measured pump current, Kvco and filter ends at about -8 ps at
ss, so the tail is slower than the design point's, and the loop settles towards an offset. Fitting
the ss tail to a settled value gives an offset of about -25 ps (the feedback leading), where the
pump's own offset row reads -9.5 ps at 0.85 V with both PFD inputs driven by kit buffers. In the
loop the PFD's inputs differ: ref_d comes from refbuf with a 35 ps edge and fb_clk from a kit
buffer. The row measures both at half the supply, so a different trip point of the PFD's two
flip-flops for edges of different slope reads as a static phase offset.

The whole transistor loop at tt, with the real divider driving fb_clk, ends at -1.7 ps after the
same 660 ns (lock bench, run at b8c2b9a), where the settling run at tt ends at -20 ps. So most of
the offset belongs to the settling bench's behavioural feedback path, whose kit buffer gives fb_clk
another edge than tspc16 does, and not to the pump alone.

The third attempt gave the settling bench the divider's own output stage in place of the kit
buffer, and the row is met at every corner (the note on the settling bench's feedback edge).
