*-------------------------------------------------------------------------------
* lo_phase.sp  Four 25% LO phases, DC-coupled rail-to-rail switch drivers
*-------------------------------------------------------------------------------
* ph0 = I.~Q, ph90 = I.Q, ph180 = ~I.Q, ph270 = ~I.~Q, each as
* NAND(NAND(A, B), ~div_rst) and two inverters: ph = A.B + div_rst, so while
* div_rst is high all four phases are high and every switch carries its
* running mean (R3-3). Every phase takes the same four gates, so the four
* paths match and the quarter spacing comes from I and Q alone.
*
* Hand-off: a switch is on once its gate is Vth over its source, and the
* sources sit 0.4-0.5 V up, so a switch turns on near 0.9-1.0 V, high in the
* swing. Edges crossing at vdd/2 would leave a gap with no switch of a side
* on. So the drivers are skewed: a phase rises early and fast (strong PMOS in
* the last stage, strong NMOS before it) and falls late and slower (weak last
* NMOS, weak PMOS before it), which gives the rising switch its threshold
* before the falling one leaves it.
*
* Current, C V f at 2.5 GHz and 1.2 V: each line ~80 fF with the two switch
* gates (0.24 mA), the last stage's drains and the predriver (~30 fF,
* 0.09 mA): about 1.3 mA for four lines; 1.42 mA measured (lo_current, tt)
* with the crowbar current, under the 1.45 mA line.
.subckt lo_phase i_p i_n q_p q_n div_rst ph0 ph90 ph180 ph270 vdd vss
XNr   rstb div_rst vss vss  sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XPr   rstb div_rst vdd vdd  sg13_lv_pmos  w=1u   l=0.13u  ng=1
* the input whose edge starts the phase goes to the NAND's top NMOS (next to
* the output, the faster of the two): ph0 starts on I rising, ph90 on Q
* rising, ph180 on I falling, ph270 on Q falling. With the other order the
* phases that start on a Q edge came 20-40 ps late and ran 21% against 30%
* for the others. Each of i_p, i_n, q_p, q_n then drives one top and one
* bottom input, alike.
X0    i_p q_n rstb ph0   vdd vss  lo_phase1
X90   q_p i_p rstb ph90  vdd vss  lo_phase1
X180  i_n q_p rstb ph180 vdd vss  lo_phase1
X270  q_n i_n rstb ph270 vdd vss  lo_phase1
.ends lo_phase

.subckt lo_phase1 a b rstb ph vdd vss
* n1 = NAND(a, b), into one NAND input (~6 fF)
XPa   n1   a    vdd  vdd    sg13_lv_pmos  w=1u   l=0.13u  ng=1
XPb   n1   b    vdd  vdd    sg13_lv_pmos  w=1u   l=0.13u  ng=1
XNa   n1   a    na   vss    sg13_lv_nmos  w=1.5u l=0.13u  ng=1
XNb   na   b    vss  vss    sg13_lv_nmos  w=1.5u l=0.13u  ng=1
* n2 = NAND(n1, rstb) = a.b + div_rst, into the predriver (~10 fF)
XPc   n2   n1   vdd  vdd    sg13_lv_pmos  w=2.5u l=0.13u  ng=1
XPd   n2   rstb vdd  vdd    sg13_lv_pmos  w=2.5u l=0.13u  ng=1
XNc   n2   n1   nb   vss    sg13_lv_nmos  w=3u   l=0.13u  ng=2
XNd   nb   rstb vss  vss    sg13_lv_nmos  w=3u   l=0.13u  ng=2
* predriver, into the last stage (~30 fF): equal widths, so its PMOS is the
* weaker (half the NMOS's current): n3 falls fast (the phase rises early) and
* rises slower (the phase falls late). 2 um PMOS gave 36 ps of overlap at tt,
* 3 um about 0 to 13 ps
XP3   n3   n2   vdd  vdd    sg13_lv_pmos  w=3u   l=0.13u  ng=2
XN3   n3   n2   vss  vss    sg13_lv_nmos  w=3u   l=0.13u  ng=2
* last stage into ~80 fF: PMOS 10 um (~35 ps rise), NMOS 4 um, weaker than
* the 5 um a balanced stage would have (slower fall, later hand-off)
XP4   ph   n3   vdd  vdd    sg13_lv_pmos  w=10u  l=0.13u  ng=5
XN4   ph   n3   vss  vss    sg13_lv_nmos  w=4u   l=0.13u  ng=2
.ends lo_phase1
