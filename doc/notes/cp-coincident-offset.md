# Pump: net charge of coincident edges

With coincident reference and feedback edges at code 14, the first pump bench runs gave a static
offset of -14 ps at vctrl = 0.85 V at tt and -21 ps at ss, while the window ends stayed within 2
ps. The bench first took this figure from the last cycles of the charge-gain sequence, right
after a 600 ps lag. The dummy side and the filter were still moving then, so each vctrl now has
a chain of its own that sees coincident edges only.

The up and down switches do not conduct for the same time in a reset pulse of about 150 ps. The
drivers came over from the first pump: the NMOS switch on vctrl turns off through a 1 um
pull-down into about 70 fF, the PMOS switch through an 8 um pull-up into about 300 fF, and the
two edges run through a NAND and a NOR. At 0.85 V the down switch stayed on longest. Upsizing
the final stages of all four drivers made it worse (-18 fC a cycle at ss against -9 fC), since
the up switch then turned off sooner as well.

We widened only the pull-down of the NMOS switch on vctrl to 1.5 um. The offset at 0.85 V is now
-5.9 ps at tt and -9.6 ps at ss, but the low end of the window rose to +11.0 and +12.5 ps, so
the row is still missed by 1 to 2.5 ps. What is left is a spread of about 20 ps over the window
rather than a shift. It moves with vctrl, which points at switch charge: at 0.40 V the PMOS
compensation device has only 0.4 V of gate drive and can hardly take back the PMOS switch's
charge, while the NMOS pair is fully on. A trim of the driver timing cannot remove a spread, so
the next step is compensation that tracks vctrl or smaller switches.
