*-------------------------------------------------------------------------------
* ctrl.sp  Control register of the quadrature channel, for the analog benches
*-------------------------------------------------------------------------------
* The register is rtl/ctrl.sv (SystemVerilog), run here by Icarus inside
* ngspice's d_cosim (simulation="ivlng"), with vdd-level CMOS drivers on its
* two outputs. The register is the flow's standard cells in the product; this
* wrapper stands for it in the analog benches, since the kit's cell SPICE
* would add about 34 MOSFETs a flip-flop to every run.
*
* The .model ctrl_cosim is not here: it names the compiled register
* (make rtl: build/rtl/ctrl.vvp), and that path must stand in the deck's text.
* Each deck that instantiates ctrl_cosim defines it, delay set:
*   .model ctrl_cosim d_cosim simulation="ivlng"
*   + sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p
* signoff replaces $ROOT by the project's root and links the file into the
* run's folder (ngspice lowers the case of a path in sim_args).
*
* Ports of the d_cosim vectors follow the module's port order: inputs
* rst_n sclk sdata sen, outputs en div_rst (one vector each).
* Every XSPICE delay is set (their default is 1 ns): input bridge 1 ps,
* register 10 ps (on the .model line), output bridge edges 10 ps: 16 ps from
* an sclk edge to the bridge's output at half swing. The two inverters a side
* add about 100 ps into ctrl_smoke's 30 fF at tt (118 ps from the eighth sclk
* edge to en at vdd/2). In mixer_iq en drives about 118 um of gate in bias_iq
* and div_rst about 22 um (0.2 and 0.08 pF with wire, the loads flow/ctrl.sdc
* gives the routed register): by C V / I some hundreds of ps, far inside
* sclk's 10 ns period.
* The inputs switch at half the supply, from an ideal follower of vdd/2 that
* draws no current; the output bridge gives 0 or 1 and a behavioural source
* scales that to 0 or vdd, so the drivers see full levels at every corner.
* Icarus starts every input at 0 before the register's always_ff waits for
* an edge, so rst_n held low from the start would never reset it (seen: en
* and div_rst both 0 with rst_n low from t = 0, where silicon is in reset).
* A 10 ps pulse at the start, ORed into the register's rst_n, gives it that
* falling edge; a pin held high from the start leaves the register unreset,
* as a host that never resets it would.
.subckt ctrl_cosim rst_n sclk sdata sen en div_rst vdd vss
* input threshold vdd/2
Emid   vmid    vss     vdd     vss     0.5
Ain    [%vd(rst_n vmid) %vd(sclk vmid) %vd(sdata vmid) %vd(sen vmid)]
+      [rst_pin_d sclk_d sdata_d sen_d]  ctrl_in
.model ctrl_in adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
* start-up edge on the register's rst_n (see above)
Vpor   por     vss     PWL(0 1 10p 1 11p 0)
Apor   [%vd(por vss)]  [por_d]  ctrl_por
.model ctrl_por adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
Aor    [rst_pin_d por_d]  rst_n_d  ctrl_or
.model ctrl_or d_or rise_delay=1p fall_delay=1p
* the register
Areg   [rst_n_d sclk_d sdata_d sen_d]  [en_d div_rst_d]  ctrl_cosim
* outputs: 0/1 from the bridge, then 0/vdd
Aout   [en_d div_rst_d]  [en_u div_rst_u]  ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
Ben    en_s    vss     v = v(en_u) * v(vdd, vss)
Bdr    dr_s    vss     v = v(div_rst_u) * v(vdd, vss)
* two inverters a side: real vdd-level drivers, small since nothing they
* drive is fast (bias enables and the divider's hold)
XN1e   en_b    en_s    vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u   $ first stage, 40 ps into the second
XP1e   en_b    en_s    vdd     vdd     sg13_lv_pmos  w=1u    l=0.13u   $ PMOS twice as wide for even edges
XN2e   en      en_b    vss     vss     sg13_lv_nmos  w=2u    l=0.13u   $ output stage, 60 ps into 30 fF (ctrl_smoke's load)
XP2e   en      en_b    vdd     vdd     sg13_lv_pmos  w=4u    l=0.13u
XN1d   dr_b    dr_s    vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u
XP1d   dr_b    dr_s    vdd     vdd     sg13_lv_pmos  w=1u    l=0.13u
XN2d   div_rst dr_b    vss     vss     sg13_lv_nmos  w=2u    l=0.13u
XP2d   div_rst dr_b    vdd     vdd     sg13_lv_pmos  w=4u    l=0.13u
.ends ctrl_cosim
