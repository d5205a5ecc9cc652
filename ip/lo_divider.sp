*-------------------------------------------------------------------------------
* lo_divider.sp  Divide-by-two of the 5 GHz LO: I and Q at 2.5 GHz, CMOS levels
*-------------------------------------------------------------------------------
* CML, not CMOS: the LO arrives as +/-0.19 V about vb_lo, which a CML clock
* pair takes as it is (a CMOS divider would need a rail-to-rail 5 GHz clock
* of self-biased inverters). Both latches are alike, so Q's quarter-period
* lag comes from the LO crossings alone; vn_bias = 0 turns them off.
* Cells: lo_divider_cml (latches, vb_lo) and lo_level (CML to CMOS), joined
* here; a bench splitting their currents places them on their own supplies.
* At tt: latches 2 x 0.25 mA and vb_lo 3 x 12.5 uA, 0.5 mA (line 0.8 mA);
* level conversion 0.75 mA (line 0.3 mA; lo_current).

.subckt lo_divider lo_bp lo_bn vb_lo div_rst i_p i_n q_p q_n vn_bias vdd vss
* vn_bias through a slow filter (~190 ns): the core's tail kicks at the
* release would close a loop through the level conversion's timing; an NMOS
* joins vnf to vn_bias while div_rst is held, so vnf starts at its level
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
* Master tracks ~Q while lo_bp is high, slave the master while lo_bn is
* high: I = mp - mn, Q = sp - sn, Q a quarter period behind I.
* Hold: a device twice the slave's data pair at vdd writes Q = 0 at each
* slave phase; the master then holds I = 1. Dummies load the other outputs.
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
* fast start while div_rst is held: an 8-fold copy of the line at its density
* (the level stays), for lo_input's 2.7 pF of coupling
XIr1  rs_b  div_rst vdd vdd sg13_lv_pmos  w=1u   l=0.13u  ng=1
XIr2  rs_b  div_rst vss vss sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XTf1  vp_f  div_rst vp_r vss sg13_lv_nmos w=1u   l=0.13u  ng=1
XTf2  vp_f  rs_b   vp_r vdd sg13_lv_pmos  w=2u   l=0.13u  ng=1
XPfo  vp_f  div_rst vdd vdd sg13_lv_pmos  w=1u   l=0.13u  ng=1
XMf3  vb_lo vp_f  vdd  vdd  sg13_lv_pmos  w=32u  l=0.5u   ng=8
XMf4  vb_lo vb_lo lo_tf vss sg13_lv_nmos  w=8u   l=0.13u  ng=8
XRltf lo_tf lo_ff vss       rppd          w=4u   l=21.5u  b=0  $ 1.5 kohm less the foot switch
XMf5  lo_ff div_rst vss vss sg13_lv_nmos  w=8u   l=0.13u  ng=2
* powered down (vn_bias = 0): pdn rises (a unit against ~2 uA), vb_lo to vss
XMb5  pdn  vn_bias vss vss  sg13_lv_nmos  w=4u   l=0.5u   ng=1
XMb7  pdn  vss    vdd  vdd  sg13_lv_pmos  w=0.5u l=10u    ng=1
XMb6  vb_lo pdn   vss  vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1
.ends lo_divider_cml

*-------------------------------------------------------------------------------
* lo_level: CML (0.36 V under vdd) to vdd-level CMOS
*-------------------------------------------------------------------------------
* A pre-amplifier a channel, then four chains: a MIM cap into an inverter
* biased at its trip point, its footered copy and two output inverters.
* Pre-amplifier: at ss, 1.08 V an inverter at its trip point has a gain near
* one at 2.5 GHz, so the CML's 0.36 V must first become ~0.9 V; DC-coupled,
* so the pair starts balanced at the release from the static held CML.
* Coupled inverters keep the duty near 50% (each input's mean at its own trip
* point). Hold: pre-amplifier outputs at their running mean, the chains
* running, so no coupled node moves at the release. Power-down: all off,
* outputs high. Four inversions, so each edge passes two PMOS and two NMOS.
.subckt lo_level ci_p ci_n cq_p cq_n div_rst i_p i_n q_p q_n vn_bias vdd vss
XNr   rstb div_rst vss vss  sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XPr   rstb div_rst vdd vdd  sg13_lv_pmos  w=1u   l=0.13u  ng=1
* on: high while vn_bias runs (pdn as in lo_divider_cml)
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
* tail 125 uA (10 units), switched off in hold: the least that keeps the
* outputs near 50% duty at ss, 85 C
XMsw  t    holdb  ts   vss  sg13_lv_nmos  w=8u   l=0.13u  ng=2
XMt   ts   vn_bias vss vss  sg13_lv_nmos  w=40u  l=0.5u   ng=10
* pair 5 um (12.5 uA/um at balance): the CML's 0.36 V steers it fully
XM1   outn inp    t    vss  sg13_lv_nmos  w=5u   l=0.13u  ng=4
XM2   outp inn    t    vss  sg13_lv_nmos  w=5u   l=0.13u  ng=4
* loads 8.2 kohm: ~0.9 V of swing, ~0.1 ns with ~12 fF a node
XRp   vdd  outp   vss       rppd          w=0.5u l=15.5u  b=0
XRn   vdd  outn   vss       rppd          w=0.5u l=15.5u  b=0
* hold: half the tail into each load, each output at its running mean
XMha  outp hold   ha   vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMsa  ha   vn_bias vss vss  sg13_lv_nmos  w=20u  l=0.5u   ng=5
XMhb  outn hold   hb   vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMsb  hb   vn_bias vss vss  sg13_lv_nmos  w=20u  l=0.5u   ng=5
.ends lo_preamp

.subckt lo_level1 cin en out vdd vss
* coupling 55 fF MIM: ~85% of the swing at the inverter's input
XCc   x    cin              cap_cmim      w=6u   l=6u
* feedback 40 kohm rhigh: under ~20 kohm (its low corner) it loads y and
* the chain stalls at ss, 1.08 V, -20 C; ~0.6 ns, short against the release
XRf   y    x    vss         rhigh         w=0.5u l=14u    b=0
* biased inverter 3u/1.5u, the smallest with edges at ss, 85 C; footer on en
* twice the NMOS (the fall's share moves little with the corner)
XP1   y    x    vdd  vdd    sg13_lv_pmos  w=3u   l=0.13u  ng=1
XN1   y    x    f    vss    sg13_lv_nmos  w=1.5u l=0.13u  ng=1
XNf   f    en   vss  vss    sg13_lv_nmos  w=6u   l=0.13u  ng=2
* footered copy: its trip point is the one y is centred on
XP2   z    y    vdd  vdd    sg13_lv_pmos  w=2u   l=0.13u  ng=1
XN2   z    y    f2   vss    sg13_lv_nmos  w=1u   l=0.13u  ng=1
XNf2  f2   en   vss  vss    sg13_lv_nmos  w=4u   l=0.13u  ng=2
* two output inverters, tapered by two, into a lo_phase input NAND; PMOS 2.5
* to 2.75 times the NMOS centres i_n's fall against i_p's rise
XP3   o3   z    vdd  vdd    sg13_lv_pmos  w=1.25u l=0.13u ng=1
XN3   o3   z    vss  vss    sg13_lv_nmos  w=0.5u  l=0.13u ng=1
XP4   out  o3   vdd  vdd    sg13_lv_pmos  w=2.75u l=0.13u ng=1
XN4   out  o3   vss  vss    sg13_lv_nmos  w=1u    l=0.13u ng=1
.ends lo_level1
