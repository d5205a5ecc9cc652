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
* Current at tt (1.2 V): the latches take their tails, 2 x 0.25 mA, and the
* vb_lo line 3 x 12.5 uA, 0.5 mA (line 0.8 mA). Level conversion: two
* pre-amplifiers of 125 uA, four inverters biased at their trip points
* (class A, ~60 uA each at tt), their copies and two output stages into
* lo_phase's input NANDs, 0.75 mA (line 0.3 mA; lo_current).

.subckt lo_divider lo_bp lo_bn vb_lo div_rst i_p i_n q_p q_n vn_bias vdd vss
* vn_bias through a slow local filter (~210 kohm and 0.9 pF, ~190 ns): the
* core's tail shares vn_bias, and its drain's kicks at the release would
* otherwise close a loop through the level conversion's timing, the phases
* and the switch sources (at ss a mV of vn_bias is a few % of every current
* here). While div_rst is held an NMOS (2 um) joins vnf to vn_bias, so vnf
* starts at vn_bias's level at the release and falls with it at power-down;
* its loads are gates, so the level stays vn_bias's.
XRvn  vn_bias vnm   vss  rppd  w=0.5u  l=37.5u  b=0
XRvs  vnm   vnf     vss  rhigh w=0.5u  l=70u    b=0
XSvn  vn_bias div_rst vnf vss sg13_lv_nmos  w=2u  l=0.13u  ng=2
XCvn  vnf   vss          cap_cmim  w=25u  l=25u
Xcml  lo_bp lo_bn vb_lo div_rst mp mn sp sn vnf vdd vss  lo_divider_cml
Xlvl  mp mn sp sn div_rst i_p i_n q_p q_n vnf vdd vss    lo_level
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

* loads, 1.44 kohm: 0.25 mA gives 0.36 V single-ended swing, enough to steer
* the next latch's data pair fully (~0.15 V) and lo_level's pre-amplifiers;
* with about 40 fF a node, R C is 60 ps against the 100 ps half input period
XRmp  vdd  mp   vss  rppd  w=1u  l=6.5u  b=0
XRmn  vdd  mn   vss  rppd  w=1u  l=6.5u  b=0
XRsp  vdd  sp   vss  rppd  w=1u  l=6.5u  b=0
XRsn  vdd  sn   vss  rppd  w=1u  l=6.5u  b=0

* tails, 20 units of 12.5 uA (4u/0.5u on vn_bias): 0.25 mA a latch
XMtm  tm   vn_bias vss vss  sg13_lv_nmos  w=80u  l=0.5u   ng=20
XMts  ts   vn_bias vss vss  sg13_lv_nmos  w=80u  l=0.5u   ng=20

* clock pairs, ~10 uA/um at the crossing (the vb_lo replica below runs
* 12.5), so the LO's +/-0.19 V steers the tail fully; lo_bp and lo_bn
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
* from vp_r, 8 clock fingers on 12 kohm / 8) joined to vb_lo, since 12.5 uA
* alone charges the line's 0.6 pF and lo_input's 2.7 pF of coupling too
* slowly for the window. The copy has the line's density, so opening it
* leaves the level where it was; once div_rst falls its PMOS gates go to vdd
* and its foot opens.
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
* lo_level: CML (0.36 V under vdd) to vdd-level CMOS
*-------------------------------------------------------------------------------
* A pre-amplifier a channel (I, Q), then four chains alike: a MIM coupling
* cap into an inverter biased at its own trip point by a feedback resistor,
* a footered copy of it, and two output inverters.
* Why the pre-amplifier: at ss, 1.08 V, Vtn + |Vtp| (0.52 + 0.51 V at -20 C)
* is about vdd, so an inverter at its trip point carries almost no current
* and has a gain near one at 2.5 GHz: the CML's 0.36 V through a coupling
* divider does not reach the logic levels. Switched by ~0.9 V of swing it
* turns hard at every corner.
* Why DC-coupled: the hold leaves the CML static at full swing, so coupled
* pre-amplifier gates would start the release 0.16 V apart; on the CML
* outputs as they are, the pair starts balanced.
* The coupled inverters keep the duty near 50% at every corner, since each
* one's mean input sits at its own trip point.
* Hold (div_rst high, en high): each pre-amplifier's outputs sit at their
* running mean and the chains run, biased at their trip points, so the
* outputs sit mid-rail (lo_phase holds every phase high then anyway) and the
* coupling caps hold their running charge: the release moves no coupled
* node. Power-down (vn_bias = 0): the pre-amplifiers are off, footers turn
* the chains off, and all four outputs sit high.
* Chain polarity: four inversions, so i_p follows the pre-amplifier output
* that rises with mp (yi_p), and so on. Four and not three: i_p's rise and
* i_n's fall come from opposite edges of the two chains, and with four
* stages each edge passes two PMOS and two NMOS delays, whose ratio moves
* with the corner.
.subckt lo_level ci_p ci_n cq_p cq_n div_rst i_p i_n q_p q_n vn_bias vdd vss
XNr   rstb div_rst vss vss  sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XPr   rstb div_rst vdd vdd  sg13_lv_pmos  w=1u   l=0.13u  ng=1
* on: high while vn_bias runs. A vn_bias unit holds pdn low against a
* 0.5u/10u PMOS (~2 uA), as in lo_divider_cml; with en low it rises
XMb5  pdn  vn_bias vss vss  sg13_lv_nmos  w=4u   l=0.5u   ng=1
XMb7  pdn  vss    vdd  vdd  sg13_lv_pmos  w=0.5u l=10u    ng=1
XPo   on   pdn    vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u  ng=1
XNo   on   pdn    vss  vss  sg13_lv_nmos  w=0.5u l=0.13u  ng=1
Xai   ci_p ci_n yi_n yi_p div_rst rstb vn_bias vdd vss  lo_preamp
Xaq   cq_p cq_n yq_n yq_p div_rst rstb vn_bias vdd vss  lo_preamp
Xci   yi_p on i_p  vdd vss  lo_level1
Xcn   yi_n on i_n  vdd vss  lo_level1
Xcq   yq_p on q_p  vdd vss  lo_level1
Xcqn  yq_n on q_n  vdd vss  lo_level1
.ends lo_level

.subckt lo_preamp inp inn outn outp hold holdb vn_bias vdd vss
* tail, 10 units of 12.5 uA (4u/0.5u on vn_bias, as the latches'): 125 uA,
* through a switch that opens in hold; the least that keeps the outputs near
* 50% duty at ss, 85 C, where the complementary skew becomes lo_phase's gap
XMsw  t    holdb  ts   vss  sg13_lv_nmos  w=8u   l=0.13u  ng=2
XMt   ts   vn_bias vss vss  sg13_lv_nmos  w=40u  l=0.5u   ng=10
* pair, 5 um: 12.5 uA/um a side at balance, as the vb_lo replica; the CML's
* 0.36 V steers it fully. Its tail sits a Vgs under the CML's mean, ~0.3 V
* at ss, 1.08 V, -20 C, over the tail's Vdsat and the switch's few mV
XM1   outn inp    t    vss  sg13_lv_nmos  w=5u   l=0.13u  ng=4
XM2   outp inn    t    vss  sg13_lv_nmos  w=5u   l=0.13u  ng=4
* loads, 8.2 kohm (31 squares of rppd): the full 125 uA would drop 1 V, so
* the on side falls until the pair leaves saturation, ~0.9 V of swing; with
* ~12 fF a node (coupling cap, pair drains) R C is ~0.1 ns
XRp   vdd  outp   vss       rppd          w=0.5u l=15.5u  b=0
XRn   vdd  outn   vss       rppd          w=0.5u l=15.5u  b=0
* hold: half the tail into each load, so both outputs sit at their running
* mean (the hold keeps the CML static at full swing, which would hold one
* output at vdd and the other 0.9 V under it). The coupled chains then hold
* the charge they run with and recentre within a few ns of the release
XMha  outp hold   ha   vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMsa  ha   vn_bias vss vss  sg13_lv_nmos  w=20u  l=0.5u   ng=5
XMhb  outn hold   hb   vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMsb  hb   vn_bias vss vss  sg13_lv_nmos  w=20u  l=0.5u   ng=5
.ends lo_preamp

.subckt lo_level1 cin en out vdd vss
* coupling, 6 x 6 um MIM (~55 fF), several times the inverter's input with
* Miller, so ~85% of the swing reaches it; bottom plate on the pre-amplifier
XCc   x    cin              cap_cmim      w=6u   l=6u
* feedback, 20 kohm rhigh: R / (1 + A) with the input's ~60 fF gives ~0.3 ns,
* short against the release, long against the 0.4 ns period's content
XRf   y    x    vss         rhigh         w=0.5u l=7u     b=0
* biased inverter, 1.5u/3u: at ss it is switched by the swing, not biased
* into gain; the smallest that keeps edges at ss, 85 C. The footer on en
* (high while vn_bias runs) turns it off in power-down. Footers twice the
* NMOS's width, so the series pair's share of the fall moves little with
* the corner (the complementary skew)
XP1   y    x    vdd  vdd    sg13_lv_pmos  w=3u   l=0.13u  ng=1
XN1   y    x    f    vss    sg13_lv_nmos  w=1.5u l=0.13u  ng=1
XNf   f    en   vss  vss    sg13_lv_nmos  w=6u   l=0.13u  ng=2
* a footered copy, so that its trip point is the one y is centred on (duty
* near 50% at every corner)
XP2   z    y    vdd  vdd    sg13_lv_pmos  w=2u   l=0.13u  ng=1
XN2   z    y    f2   vss    sg13_lv_nmos  w=1u   l=0.13u  ng=1
XNf2  f2   en   vss  vss    sg13_lv_nmos  w=4u   l=0.13u  ng=2
* two output inverters tapered by two, into one input NAND of lo_phase
* (~8 fF with wire); PMOS 2.5 and 2.75 times the NMOS, which centres the
* complementary skew (i_n's fall against i_p's rise); lo_phase's hand-offs
* take it as gap where it is positive, as overlap where negative
XP3   o3   z    vdd  vdd    sg13_lv_pmos  w=1.25u l=0.13u ng=1
XN3   o3   z    vss  vss    sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XP4   out  o3   vdd  vdd    sg13_lv_pmos  w=2.75u l=0.13u ng=1
XN4   out  o3   vss  vss    sg13_lv_nmos  w=1u    l=0.13u ng=1
.ends lo_level1
