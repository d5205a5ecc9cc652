stress: device voltages of the core and the LO buffer over LO periods
*-------------------------------------------------------------------------------
* stress.sp  device voltages of the core and the LO buffer over LO periods
*-------------------------------------------------------------------------------
* Largest |Vgs|, |Vgd|, |Vds| and |Vgb| of every MOS of mixer_core and
* lo_buffer, over the whole run: the operating point, the settling of the LO
* coupling caps (up to 18 ns) and the LO periods after it. The quad gates ride
* on vb_q, 38 to 82 mV under vdd, and swing above it by the single-ended LO, so the
* switches' gates see the most at 1.32 V (ff_cold). The ratings are those of
* the kit's SG13G2 Process Specification, sections 2.1 and 2.2: VGS at most
* 1.65 V (at 125 C) for the thin-oxide NMOS and PMOS, and a drain breakdown
* BVDSS of at least 2.0 V (NMOS) and 2.2 V (PMOS). stress_max_v is the
* largest of all four over all devices, judged against the gate rating, the
* lower of the two.
* ngspice writes every node voltage (stress.raw) and its expanded listing
* (devices.txt), which names each MOS device's drain, gate, source and bulk
* nodes as simulated, schematic or extracted; the post script (mixer.measure
* stress, as stress_iq) takes the devices under xcore and xlo_buffer from it.
.include ip/mixer.sp

.param arf = 20m

* the mixer, driven as in the conversion bench
.include benches/mixer_drive.inc

.control
tran 2p 30n 0 4p
write stress.raw
listing e > devices.txt
.endc
.end
