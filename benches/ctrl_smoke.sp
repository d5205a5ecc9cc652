ctrl_smoke: the control register through d_cosim, three writes at 100 MHz
*-------------------------------------------------------------------------------
* ctrl_smoke.sp  reset, then writes of 0x01, 0x00 and 0x02, sclk stopped between
*-------------------------------------------------------------------------------
* rst_n falls at 2 ns and rises at 12 ns. Each write is a frame of eight sclk
* periods at 100 MHz (edges 10 ns apart, sdata changing 5 ns before each
* rising edge, MSB first); sclk stops for about 50 ns between frames.
*   reset        en 0    div_rst vdd
*   0x01 (en)    en vdd  div_rst 0
*   0x00         en 0    div_rst 0
*   0x02         en 0    div_rst vdd
* Prints both outputs in volts after the reset and after each write;
* take_s, from the eighth sclk edge of the first write to en at vdd/2; and
* mismatches: how many of those eight levels sit on the wrong side of vdd/2
* or within 10% of vdd of it.
.include ip/ctrl.sp
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p

Vdd    vdd     0       {vdd}

* reset pulse: a falling edge after the start, as a host gives at power-up
Vrst   rst_n   0       PWL(0 {vdd} 2n {vdd} 2.1n 0 12n 0 12.1n {vdd})

* frames: sen high from 20 to 102 ns, 150 to 232 ns, 280 to 362 ns
Vsen   sen     0       PWL(0 0 20n 0 20.1n {vdd} 102n {vdd} 102.1n 0
+                          150n 0 150.1n {vdd} 232n {vdd} 232.1n 0
+                          280n 0 280.1n {vdd} 362n {vdd} 362.1n 0)

* sclk: eight rising edges a frame (25..95, 155..225, 285..355 ns), one
* pulse train each, stacked in series (only one runs at a time)
Vck1   sclk    ck12    PULSE(0 {vdd} 25n  50p 50p 4.95n 10n 8)
Vck2   ck12    ck23    PULSE(0 {vdd} 155n 50p 50p 4.95n 10n 8)
Vck3   ck23    0       PULSE(0 {vdd} 285n 50p 50p 4.95n 10n 8)

* sdata: 0x01 has its one high bit eighth (edge at 95 ns), 0x00 none,
* 0x02 seventh (edge at 345 ns)
Vsd    sdata   0       PWL(0 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0
+                          340n 0 340.1n {vdd} 350n {vdd} 350.1n 0)

Xctrl  rst_n   sclk    sdata   sen     en      div_rst vdd     0       ctrl_cosim

* loads: a few switch gates and wire on each output
Cen    en      0       30f
Cdr    div_rst 0       30f

.save v(en) v(div_rst) v(vdd) v(sclk)
.control
tran 20p 400n 0 100p
let half = v(vdd)[0] / 2
let hi = 1.2 * half
let lo = 0.8 * half
meas tran en_reset_v      find v(en)      at=18n
meas tran div_rst_reset_v find v(div_rst) at=18n
meas tran en_w01_v        find v(en)      at=140n
meas tran div_rst_w01_v   find v(div_rst) at=140n
meas tran en_w00_v        find v(en)      at=270n
meas tran div_rst_w00_v   find v(div_rst) at=270n
meas tran en_w02_v        find v(en)      at=395n
meas tran div_rst_w02_v   find v(div_rst) at=395n
meas tran take_s trig v(sclk) val=$&half rise=8 targ v(en) val=$&half rise=1
let mismatches = (en_reset_v gt lo) + (div_rst_reset_v lt hi) + (en_w01_v lt hi) + (div_rst_w01_v gt lo) + (en_w00_v gt lo) + (div_rst_w00_v gt lo) + (en_w02_v gt lo) + (div_rst_w02_v lt hi)
echo "mismatches = $&mismatches"
.endc
.end
