*-------------------------------------------------------------------------------
* lo_divider.sp  Divide-by-two of the 5 GHz LO: I and Q at 2.5 GHz, CMOS levels
*-------------------------------------------------------------------------------
* CML, not CMOS. The LO reaches this block as +/-0.19 V about vb_lo behind
* lo_input's coupling caps: a CML clock pair takes that swing as it is, where
* a CMOS divider would first need a rail-to-rail 5 GHz clock (self-biased
* inverters that draw crowbar current even with the channel powered down).
* The latches run from vn_bias mirrors, so vn_bias = 0 turns them off, and both
* latches are the same circuit, so Q's quarter-period lag is set by the
* differential LO crossings alone. The cost is level conversion (lo_level).
*
* Two cells: lo_divider_cml (latches and the vb_lo line) and lo_level (the
* CML to CMOS converters), joined by lo_divider. They share vdd in the
* channel; a bench that must split the two supply currents instantiates the
* two cells on their own supplies, wired as lo_divider wires them.
*
* Lines at tt (1.2 V): the latches take their tails, 2 x 0.3 mA, and the
* vb_lo line 3 x 12.5 uA: 0.64 mA of the 0.8 mA line (0.59 mA measured,
* lo_current). Level conversion is four class-A inverters at their trip
* point (~18 uA each), a copy of each, and an output inverter into ~10 fF
* (C V f at 2.5 GHz: 30 uA): 0.33 mA measured against its 0.3 mA line.
*
* Open: lo_level does not work at ss, 1.08 V (ss_cold, ss_hot). There
* Vtn + |Vtp| (0.52 + 0.51 V at -20 C) is about vdd, so an inverter held at
* its trip point carries almost no current and has a gain near one at
* 2.5 GHz; y follows x at ~0.4 V and the outputs never reach the logic
* levels. Three other converters were tried at the five corners and none
* worked at ss (doc/failures.md, "level conversion dead at ss"); this one is
* the best of them at tt and ff.

.subckt lo_divider lo_bp lo_bn vb_lo div_rst i_p i_n q_p q_n vn_bias vdd vss
Xcml  lo_bp lo_bn vb_lo div_rst mp mn sp sn vn_bias vdd vss  lo_divider_cml
Xlvl  mp mn sp sn div_rst i_p i_n q_p q_n vdd vss            lo_level
.ends lo_divider

*-------------------------------------------------------------------------------
* lo_divider_cml: master-slave CML toggle and the vb_lo line
*-------------------------------------------------------------------------------
* Master (m*) tracks ~Q while lo_bp is high; slave (s*) tracks the master
* while lo_bn is high. I = mp - mn, Q = sp - sn: the slave copies the master
* half an input period (a quarter output period) later, so Q lags I by 90
* degrees from whatever state the loop starts in.
* Hold (div_rst high): a reset device beside the slave's data pair, twice its
* width at the same gate level (vdd, the CML high), writes Q = 0 at each slave
* track phase (2:1 current, 0.13 V differential) and the slave's cross pair
* restores full swing while it holds. The master then tracks ~Q = 1 without a
* fight: I = 1, Q = 0 held, with the LO running or not. Dummies of the same
* size (gate at vss) load the other three outputs alike.
.subckt lo_divider_cml lo_bp lo_bn vb_lo div_rst mp mn sp sn vn_bias vdd vss

* loads, 1.2 kohm: 0.3 mA gives 0.36 V single-ended swing, enough to steer
* the next latch's data pair fully (~0.15 V) and to drive lo_level; with
* about 45 fF a node, R C is 55 ps against the 100 ps half input period
XRmp  vdd  mp   vss  rppd  w=1u  l=5.4u  b=0
XRmn  vdd  mn   vss  rppd  w=1u  l=5.4u  b=0
XRsp  vdd  sp   vss  rppd  w=1u  l=5.4u  b=0
XRsn  vdd  sn   vss  rppd  w=1u  l=5.4u  b=0

* tails, 24 units of 12.5 uA (4u/0.5u on vn_bias): 0.3 mA a latch
XMtm  tm   vn_bias vss vss  sg13_lv_nmos  w=96u  l=0.5u   ng=24
XMts  ts   vn_bias vss vss  sg13_lv_nmos  w=96u  l=0.5u   ng=24

* clock pairs, 12.5 uA/um at the crossing (as the vb_lo replica below), so
* the LO's +/-0.19 V steers the tail fully (25 uA/um on); lo_bp and lo_bn
* each see two of them, ~50 fF against lo_input's 1.35 pF
XMcm1 am   lo_bp  tm   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=6
XMcm2 bm   lo_bn  tm   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=6
XMcs1 as   lo_bn  ts   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=6
XMcs2 bs   lo_bp  ts   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=6

* data pairs, 6 um: 50 uA/um when on, Vgs ~0.7 V, which leaves the clock
* pair's drain above the tail's Vdsat at ss, 1.08 V (a narrower pair takes
* that headroom, a wider one slows the outputs with its drains and gates)
* master: D = ~Q (sn into the side that pulls mn)
XMdm1 mn   sn     am   vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2
XMdm2 mp   sp     am   vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2
* slave: D = I
XMds1 sn   mp     as   vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2
XMds2 sp   mn     as   vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2

* cross pairs, 6 um: gm R about 2.5 at the crossing, so a held state
* regenerates within the hold half
XMlm1 mn   mp     bm   vss  sg13_lv_nmos  w=6u   l=0.13u  ng=3
XMlm2 mp   mn     bm   vss  sg13_lv_nmos  w=6u   l=0.13u  ng=3
XMls1 sn   sp     bs   vss  sg13_lv_nmos  w=6u   l=0.13u  ng=3
XMls2 sp   sn     bs   vss  sg13_lv_nmos  w=6u   l=0.13u  ng=3

* hold: 12 um beside the slave's 6 um data pair (2:1 at equal gate level)
XMr   sp   div_rst as  vss  sg13_lv_nmos  w=6u   l=0.13u  ng=3
* dummies, the same drain on the other outputs
XMx1  sn   vss    as   vss  sg13_lv_nmos  w=6u   l=0.13u  ng=3
XMx2  mp   vss    am   vss  sg13_lv_nmos  w=6u   l=0.13u  ng=3
XMx3  mn   vss    am   vss  sg13_lv_nmos  w=6u   l=0.13u  ng=3

* vb_lo line: one clock finger at its crossing density (1 um at 12.5 uA) on
* 12 kohm, which stands for the tail's Vds at the crossing (0.15 V), fed by a
* PMOS mirror from a vn_bias unit
XMb1  vp_r vn_bias vss vss  sg13_lv_nmos  w=4u   l=0.5u   ng=1
XMb2  vp_r vp_r   vdd  vdd  sg13_lv_pmos  w=4u   l=0.5u   ng=1
XMb3  vb_lo vp_r  vdd  vdd  sg13_lv_pmos  w=4u   l=0.5u   ng=1
XMb4  vb_lo vb_lo lo_t vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XRlt  lo_t vss    vss       rppd          w=0.5u l=23u    b=0
XClo  vb_lo vss             cap_cmim      w=20u  l=20u
* fast start, while div_rst is held: an 8-fold copy of the line (8 PMOS units
* from vp_r, 8 clock fingers on 12 kohm / 8) joined to vb_lo. Alone, 12.5 uA
* charges the line's 0.6 pF and, through lo_input's resistors, its 2.7 pF of
* coupling: vb_lo was still 90 mV low 180 ns after en (powerup_iq, tt). The
* copy has the line's density, so opening it leaves the level where it was;
* once div_rst falls its PMOS gates go to vdd and its foot opens.
XIr1  rs_b  div_rst vdd vdd sg13_lv_pmos  w=1u   l=0.13u  ng=1
XIr2  rs_b  div_rst vss vss sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XTf1  vp_f  div_rst vp_r vss sg13_lv_nmos w=1u   l=0.13u  ng=1
XTf2  vp_f  rs_b   vp_r vdd sg13_lv_pmos  w=2u   l=0.13u  ng=1
XPfo  vp_f  div_rst vdd vdd sg13_lv_pmos  w=1u   l=0.13u  ng=1
XMf3  vb_lo vp_f  vdd  vdd  sg13_lv_pmos  w=32u  l=0.5u   ng=8
XMf4  vb_lo vb_lo lo_tf vss sg13_lv_nmos  w=8u   l=0.13u  ng=8
XRltf lo_tf lo_ff vss       rppd          w=4u   l=21.5u  b=0  $ 1.5 kohm less the foot switch
XMf5  lo_ff div_rst vss vss sg13_lv_nmos  w=8u   l=0.13u  ng=2
* powered down (vn_bias = 0): vb_lo at vss. A vn_bias unit holds pdn low
* against a 0.5u/10u PMOS (~2 uA); with the unit off, pdn rises and XMb6
* grounds vb_lo
XMb5  pdn  vn_bias vss vss  sg13_lv_nmos  w=4u   l=0.5u   ng=1
XMb7  pdn  vss    vdd  vdd  sg13_lv_pmos  w=0.5u l=10u    ng=1
XMb6  vb_lo pdn   vss  vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1
.ends lo_divider_cml

*-------------------------------------------------------------------------------
* lo_level: CML (0.36 V under vdd) to vdd-level CMOS, four alike
*-------------------------------------------------------------------------------
* Each output: a MIM coupling cap into an inverter biased at its own trip point
* by a feedback resistor (the mean input sits at the trip point, so the duty
* stays near 50% at every corner), then an inverter to full levels. A DC
* path from 0.36 V under vdd to the trip point would need a level shift that
* moves with the corner. Footers on ~div_rst turn the biased inverters off
* in hold and in power-down (div_rst is high whenever en is low), where all
* four outputs sit low; after the release the coupling settles in ~1 ns.
* i_p follows mp, i_n mn, q_p sp, q_n sn.
.subckt lo_level ci_p ci_n cq_p cq_n div_rst i_p i_n q_p q_n vdd vss
XNr   rstb div_rst vss vss  sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XPr   rstb div_rst vdd vdd  sg13_lv_pmos  w=1u   l=0.13u  ng=1
* each chain inverts, so i_p is taken from ci_n, and so on
Xci   ci_n rstb yi_p i_p  vdd vss  lo_level1
Xcn   ci_p rstb yi_n i_n  vdd vss  lo_level1
Xcq   cq_n rstb yq_p q_p  vdd vss  lo_level1
Xcqn  cq_p rstb yq_n q_n  vdd vss  lo_level1
.ends lo_level

.subckt lo_level1 cin en y out vdd vss
* coupling, 4 x 4 um (~25 fF), about twice the inverter's input with Miller;
* bottom plate on the CML side
XCc   x    cin              cap_cmim      w=4u   l=4u
* feedback, 20 kohm rhigh: R / (1 + A) with ~40 fF gives ~0.2 ns, short
* against the release, long against the 0.4 ns period's content
XRf   y    x    vss         rhigh         w=0.5u l=7u     b=0
* biased inverter: 1u/2u, ~18 uA at its trip point at tt; the footer on en
* (~div_rst) turns it off in hold and power-down
XP1   y    x    vdd  vdd    sg13_lv_pmos  w=2u   l=0.13u  ng=1
XN1   y    x    f    vss    sg13_lv_nmos  w=1u   l=0.13u  ng=1
XNf   f    en   vss  vss    sg13_lv_nmos  w=2u   l=0.13u  ng=1
* two more inverters restore full levels and sharp edges (y swings only
* ~0.3-1.0 V with ~60 ps edges): a copy of the biased inverter first, footer
* and all, so that its trip point is the one y is centred on (an unfooted
* half-size inverter trips lower and read y as high for 80% of the period at
* ss_cold; a half-size footered one was too weak at 1.08 V, ff_hot), then
* the output, which drives two NAND inputs of lo_phase (~10 fF with wire).
* Three inversions: out is the complement of cin.
XP2   z    y    vdd  vdd    sg13_lv_pmos  w=2u   l=0.13u  ng=1
XN2   z    y    f2   vss    sg13_lv_nmos  w=1u   l=0.13u  ng=1
XNf2  f2   en   vss  vss    sg13_lv_nmos  w=2u   l=0.13u  ng=1
XP3   out  z    vdd  vdd    sg13_lv_pmos  w=1.2u l=0.13u  ng=1
XN3   out  z    vss  vss    sg13_lv_nmos  w=0.6u l=0.13u  ng=1
.ends lo_level1
