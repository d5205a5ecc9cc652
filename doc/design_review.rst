Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it and reported nine faults (DR1 to DR9). A second review of the
plan later added one case (R2-1). The table gives each failing case, its severity, the fix
and the bench or test that covers it. Figures come from ``signoff run signoff/mixer.toml``
on 2026-12-24 (schematic netlists) unless a single bench run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - RF gate bias noise at ss_hot: 20 kohm behind 1 pF passes 100 MHz noise at gm RL in
       the frozen switched state, about 3.2 nV/rtHz at the input.
     - high
     - ``rf_input``: 6 pF and 6.4 kohm a side (C sqrt(R) = 480 pF sqrt(ohm), tau 38 ns).
     - noise bench prints ``rf_bias_nv``, the bias resistors' switched-state share at the
       input: 1.05 nV/rtHz at tt, 1.11 at ss_hot (about 0.1 over the plan's budget, inside
       the row).
   * - DR2
     - The LO enters through AC coupling, so the operating point under .noise always finds
       the LO buffer balanced and both .noise runs describe one state.
     - high
     - ``mixer_body`` brings out ``lo_bp``, ``lo_bn`` and ``vb_lo``; the noise bench sets
       them as in R2-1.
     - noise bench (``off_share_pct``, stops at 2 %); ``mixer.measure`` refuses switched
       and balanced noise within 5 % of each other (pytest
       ``test_frozen_states_must_differ``, on the bench's tt figures).
   * - R2-1
     - The quad gates sit behind the LO buffer's output coupling caps, so holding the
       buffer gates at DC still leaves both quad gates at ``vb_q`` under .noise; the 2 %
       check can never pass, and a relaxed check would hide the RF pair's noise.
     - high
     - ``mixer_body`` also brings out ``lo_qp`` and ``lo_qn``. The noise bench injects
       equal and opposite noiseless DC currents into the buffer gates and the quad gates,
       through their own bias resistors, to the peak levels of its own transient.
     - noise bench, row ``noise_frozen_state`` (off switch at most 2 % of its pair, every
       corner): frozen differential LO 0.74 V and an off-switch share below 1e-5 % at tt.
   * - DR3
     - ss_cold, 80 mV RF: a DC-coupled follower sits at 0.13 to 0.18 V and its sink leaves
       saturation at the trough.
     - high
     - Followers AC-coupled (3 pF, 10 kohm to ``vb_if``); ``vb_if`` = vdd - 0.13 V (the
       plan's vdd - 0.2 V left if_p/n at 0.25 V at ss_cold); sinks on ``vn_sink``.
     - ``if_follower`` block bench at a swing equal to 120 mV RF, row
       ``if_sink_headroom``: sink Vds 338 mV at the trough, 217 mV above its Vdsat at
       ss_cold.
   * - DR4
     - ss_cold: with the CML output common mode on the quad gates, the switch sources fall
       to 0.17 to 0.3 V at the LO crossing and the RF pair and tail leave saturation.
     - high
     - LO buffer outputs AC-coupled to the quad gates. ``vb_q`` comes from vdd less
       about 0.1 V, not from a replica stack, which runs out of supply at ss_cold. The
       tails run at 3.1 uA/um so that their Vdsat stays under their Vds at 85 C.
     - ``core_op`` bench, rows ``core_rf_headroom`` and ``core_tail_headroom``: RF pair
       +14 mV and tail +72 mV at ss_cold, RF pair +69 mV and tail +9 mV at ss_hot.
   * - DR5
     - The model leaves out the RF coupling divider, the LO edge rate and the switch
       source pole, and reads about 1.5 dB high at ss_hot.
     - high
     - Those terms are in model/mixer.va: the coupling divider from an AC run of rf_input
       on the core, the quad gates' swing, rise and fall from the mixer with the LO
       running, the switch-source pole from gm at 2.4 GHz against 10 MHz, and the IF
       node's load with the LO running. The model bench fits them at each corner.
     - row ``model_gain``: the model reads 0.23 to 0.36 dB under the transistors at the
       five corners (model bench in ``signoff run signoff/mixer.toml``).
   * - DR6
     - The power-up window opened before the AC-coupled nodes settled.
     - medium
     - The window opens at 600 ns (the bias lines were slower than planned, see
       doc/failures.md), and the bench measures every AC-coupled node's distance from its
       bias at the window start.
     - powerup bench, row ``settle`` (at most 5 mV): 0.85 mV at ss_cold.
   * - DR7
     - IF offset 15.9 mV at 3 sigma with DC-coupled followers and 1 um loads.
     - medium
     - AC-coupled followers, 3 um wide loads.
     - row ``if_offset``, 30 seeds at tt: mean +/- 3 sigma within -9.1 and +10.4 mV.
   * - DR8
     - CI time was stated for 8 cores only and left out faults and the build.
     - medium
     - Compression search limited to 4 runs by count; the planted fault aimed at the
       25 ns conversion bench; no bench run over 5 minutes (the longest, powerup at
       ss_cold, takes about 90 s).
     - ``.ci/run`` prints its wall time; the README gives the run's figure.
   * - DR9
     - LO leakage: a gm/Id 10 pair at L = 0.13 um has WL of about 3 um2 and 19 uA of
       current offset, about 2.6 mV worst of 30.
     - medium
     - RF pair W = 64 um, L = 0.13 um (WL 8.3 um2).
     - row ``lo_leakage``, 30 seeds at tt: worst 3.75 mV (seed 13), most seeds under
       1.3 mV.

Review of the first circuit
---------------------------

The first whole circuit (schematic, four corners) was reviewed against the fifth corner,
ff_hot, and its margins. Five repairs came out of it (C1 to C5). Figures come from
``signoff run signoff/mixer.toml`` and ``signoff run signoff/core.toml`` on the tree of
the commit that adds this table, with the core extracted from layout/mixer_core.py,
unless a single bench run is named; crossings are in doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - LO crossing. At tt the quad gates rose in 138 ps and fell in 86 ps and crossed at
       42% of their swing; both switches of a pair were partly off around each crossing
       and the switch sources dipped (ss_cold, 80 mV RF: src_p 0.47 V mean, 0.30 V at the
       dip), taking the RF pair below its Vdsat.
     - high
     - LO buffer: 1.7 mA tail (136 units), 390 ohm loads, pair 60u; lo_drive takes its
       bias lines from the bias block. The rising edge stays about twice the falling
       one: a resistive pull-up against the larger load of the switch that turns on;
       three further circuits that slowed the fall to match are in doc/failures.md.
     - lo_drive, rows ``lo_crossing`` (44 to 56%): 46.9 to 49.4% at the five corners;
       ``lo_edge_speed`` (at most 120 ps): slowest edge 86 to 104 ps; source dip 65 to
       84 mV; ``lo_edges_alike`` (rise over fall at most 1.3): 1.81 to 2.13, open on
       signoff/pending.
   * - C2
     - Core headroom: RF pair +14 mV at ss_cold and tail +9 mV at ss_hot on the schematic,
       nothing left for extraction and mismatch.
     - high
     - Rows ``core_rf_headroom`` and ``core_tail_headroom`` raised from 0 to 0.05 V. 1.4
       of the vb_rf replica's 2.1 kohm in salicided poly (+3100 ppm/K), so that the
       tail's share grows with its Vdsat when hot; the tail cut from 108 to 100 units
       (1.2 mA at tt, as specified, where it gave 1.29 mA); quad gate bias 35 to 40 mV
       under vdd (was 70 to 80 mV). core_op reads Vdsat from replicas whose terminals
       copy the extracted core's labelled nodes. Cost: 0.6 dB of gain at tt
       (doc/failures.md, doc/gain_budget.md).
     - core_op, extracted core: RF pair at least 70 mV (ss_cold), tail at least 69 mV
       (ss_hot). At the crossing ff, 1.08 V, 85 C with typical resistors the RF pair has
       33 mV (open on signoff/pending).
   * - C3
     - The noise weighting's balanced threshold, 0.25 V, was typed from one operating
       point at tt.
     - medium
     - The noise bench bisects the frozen differential LO for a 2% off-switch share at
       each corner, prints it (``lo_threshold_v``) and hands it to the post script in
       noise.txt; ``mixer.measure noise`` has no threshold option and fails without it.
     - noise bench: 0.240 V at tt, 0.211 to 0.268 V over the corners (ff_hot highest);
       pytest ``test_cli_noise_threshold_from_bench`` and
       ``test_cli_noise_needs_threshold``.
   * - C4
     - Gate stress unchecked: the quad gates ride just under vdd plus the LO.
     - high
     - stress bench: largest abs(Vgs), abs(Vgd), abs(Vds) and abs(Vgb) of every core and
       LO buffer MOS over the whole run, against the kit's SG13G2 Process Specification,
       sections 2.1 and 2.2 (VGS at most 1.65 V at 125 C; BVDSS at least 2.0 V). The
       crossings found 1.657 V at ff, 1.32 V, 85 C with 420 ohm buffer loads; 390 ohm
       fixed it.
     - row ``device_stress`` (at most 1.65 V): worst 1.584 V, quad gate to bulk at
       ff_cold; 1.615 V at the crossing ff, 1.32 V, 85 C.
   * - C5
     - Only .ci/run installed the Python packages; ``make conversion`` on a fresh machine
       failed, and a Python that refuses pip (PEP 668) had no way in.
     - medium
     - ``make python`` (a prerequisite of every target that runs Python) calls
       tools/python-env: the Python as it is if it imports numpy, pytest and klayout,
       else pip, else a virtual environment at build/venv, which comes first on make's
       PATH so the benches' post scripts use it too.
     - pytest ``tests/test_python_env.py`` (a stand-in Python without numpy that refuses
       pip gets the environment; one that nothing serves fails); ``make conversion`` run
       once on a fresh clone with such a Python first on PATH: the environment was made
       and the bench and its spectrum ran.

Review of the drawn core and the model
--------------------------------------

The landed single channel (drawn core, model) was run as a new user would run it, and the
quadrature plan was read again against its figures. Five repairs came out of it (R3-1 to
R3-5). Figures are single bench runs (``signoff sim``) named in each row, unless the
sign-off run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - CPU: powerup took 740 to 807 s a corner in CI (a 620 ns transient at a 4 ps
       maximum step with the LO running from 0), over the five minutes a run.
     - high
     - powerup starts its LO and RF sources at 440 ns, once the bias lines are near
       their levels (mid-edge at their mean, so no coupling cap sees a step; 160 ns
       before the window, nine time constants of the quad gate bias), and steps at
       10 ps at most. The window and the bias's 500 ns of settling stay as they were.
     - Reference runs of the old deck against the new one, the extracted core, one
       thread each, on one machine at one load (``signoff sim signoff/mixer.toml powerup
       --corner C``): gain 6.449 / 6.415 dB at tt, 7.937 / 7.907 at ss_cold, 4.173 /
       4.138 at ff_hot (at most 0.035 dB apart); settle 0.181 / 0.217 mV, 0.794 /
       0.905, 0.026 / 0.103 (at most 0.11 mV apart); run time 6 min 18 s / 2 min 40 s,
       6 min 5 s / 2 min 31 s, 6 min 30 s / 2 min 31 s. Tried and not taken: a 10 ps
       step with the LO from 0 (4 min 26 s to 4 min 53 s); a 20 ps step with the LO at
       480 ns (1 min 42 s to 1 min 53 s, but the gain moved by up to 0.093 dB at ff_hot).
       Each bench's time in the CI run is listed in the README.
   * - R3-2
     - Replica devices in the noise, core_op and budget benches and core_gain's
       Thevenin LO (390 ohm, 1.67 mA) repeat ip/mixer_core.sp and ip/lo_buffer.sp by
       hand; a resize there goes unseen.
     - medium
     - A test reads the sizes (model, w, l, ng) of every replica line and of the device
       it copies, and core_gain's rlo and ilo against the load and tail current stated
       beside the buffer's devices; core_op_iq's replicas of mixer_core_iq join it.
       model_blocks instantiates mixer_core itself and has no replica.
     - pytest ``tests/test_replicas.py``: the project's files agree; a copy with XM1's
       width, XM3's fingers, the quadrature tail's length or the buffer's stated load
       changed fails, and so does a bench that lost its replica line.
   * - R3-3
     - The divider's held state is not the running state: one phase held on leaves the
       I loads at 0.4 mA and the Q loads at none, and the release steps the IF nodes by
       0.35 V through the followers' 30 ns coupling.
     - high
     - The phase drivers are DC-coupled, rail to rail, and div_rst holds all four phases
       high (lo_phase: each phase is AB + div_rst): every switch on, every IF load at its
       running 0.2 mA, no AC-coupled switch gate at all (since R4-1 the gates are
       AC-coupled and held at vdd with their bias resistors' far end, the same held
       state). Short benches (lo_phase,
       core_op_iq, stress_iq) start from that held operating point and release div_rst
       from a bench source at about 1 ns. mixer_iq has its own headroom rows.
     - powerup_iq in the CI run of commit a3f31ea: the IF outputs' mean moves 6.4 mV at
       tt, 8.4 at ss_cold, 9.9 at ss_hot, 5.2 at ff_hot and 5.1 at ff_cold across the
       release (row ``iq_release_step``, 10 mV); the AC-coupled nodes within 2.7 mV of
       their bias in the window (row ``iq_settle``). Rows ``iq_tail_headroom`` (met,
       0.057 V at ss_hot) and ``iq_rf_headroom`` (open on signoff/pending: under ideal
       rail-to-rail phases the RF pair is 0.069 V under its Vdsat at ss_cold, three
       attempts in doc/failures.md).
   * - R3-4
     - The quadrature power-up sequence as first planned (50 MHz sclk, 500 ns of bias
       settling, the LO from the start) comes to 780 to 860 ns, 31 to 34 minutes a
       corner.
     - high
     - bias_iq: en switches every mirror; while div_rst is held, transmission gates
       across the RF gates' bias resistors and scaled copies of the vp_bleed, vb_rf,
       vb_if and vn_sink branches speed the lines without moving them. powerup_iq: rst_n
       at 22 ns, en written at 100 MHz (100 ns), the LO started at 160 ns, div_rst
       cleared at 280 ns, the window at 300 to 320 ns: 320 ns in all, 160 ns with the LO
       running. The release waits 180 ns after en for the follower gates (if_buffer has
       no fast start). The LO input has no fast start: a switch across its bias
       resistors rectified the running LO; the divider's vb_lo line has an 8-fold
       copy joined while div_rst is held (doc/failures.md).
     - bias_start_iq: the lines within 5 mV 100.4 ns after en at ss_cold, 81.6 at tt,
       62.8 to 94.8 elsewhere (row ``iq_bias_start``, 110 ns). powerup_iq took 4 min 15 s
       at tt, 3 min 47 s to 4 min 35 s at the other corners (single runs, five at once
       on this machine); the README lists each bench's time from the CI run.
   * - R3-5
     - The divider and phases overrun their 2.56 mA: the last stage of the phase lines
       alone takes 0.96 mA, and a CML divider's level conversion was in no line.
     - medium
     - Lines from C V f in the block files (divider with input stage 0.8 mA, level
       conversion 0.3 mA, phases 1.45 mA); the current bench lo_current puts the three on
       their own supplies, into the real switch gates.
     - lo_current at tt in the CI run of commit a3f31ea: divider 0.496 mA (row
       ``divider_current``, met); phases 1.906 mA into the real switch gates and 20 fF
       of wire a line (row ``phase_current``, open on signoff/pending: the 1.45 mA line
       was set for 10 fF, and the sizes that meet it stop the channel at ss); level
       conversion 0.802 mA (row ``level_current``, open). Row ``iq_power``: 8.18 mW at
       tt (powerup_iq), open.

Review of the quadrature switch drive (R4)
------------------------------------------

The channel's first build met its locked rows with 0.2 dB to spare at ss_hot, its RF pair
under its Vdsat at four corners with rail-to-rail phases, and 8.18 mW. One reviewer read
the revised switch drive and the built netlists and reported five faults (R4-1 to R4-5);
R4-6 was found later at a crossing corner (doc/crossings.md). Figures are from the sign-off run (``signoff run signoff/mixer.toml``) of the CI run of
commit d3ebc18, schematic netlists, unless a single bench run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4-1
     - The hold loads vb_ph: with the gates held at vdd, four bias resistors push 65 to
       330 uA into a replica line of tens of uA, which rises near vdd; at the release its
       decoupling shares charge with the gates and the on level reaches 1.6 to 1.9 V at
       ff_cold.
     - high
     - ph_couple: the four bias resistors meet at gb, which a PMOS joins to vb_ph only
       while running; in the hold gb and each gate are pulled to vdd together, so no
       current flows into vb_ph, which bias_iq holds at its level with its own fast-start
       copy (never switched to vdd). A cap on gb, held at vdd, brings the gates' lift
       charge at the release.
     - stress_iq across the release (20 ns after it) at five corners: largest MOS terminal voltage 1.60 V at ff_cold (row ``iq_device_stress``, 1.65 V), the highest switch gate 1.53 V there; 1.27 to 1.49 V at the other corners.
       bias_start_iq: vb_ph moves by -28 mV at ss_cold, -19 at ss_hot, -7 at tt, -2 at ff_hot and +2 at ff_cold (``release_vb_ph_mv``), and comes back through its 15 kohm line in about 60 ns; the window's figures include it. The gates' release charge is matched at mid lift only: a cap on gb that follows the lift is left open at the release.
   * - R4-2
     - A 2 to 10 ns lift time constant does not fit the windows after a release: at
       10 ns the residual lift 20 ns after the release is 13 to 21 mV.
     - high
     - ph_couple: 10.9 kohm a gate against 0.22 pF of coupling and about 40 fF of gate
       node; gb held by its cap and vb_ph's decoupling. Every short run from the hold
       (hold_iq, mismatch_iq, noise_iq, compression_iq) opens its window 20 ns after
       its release; powerup_iq's window opens 20 ns after its release.
     - ideal_phases (``make ideal-phases``): tau 2.39 ns at ss_cold (res and cap wcs),
       2.18 tt, 1.98 ss_hot, 1.79 ff_hot, 1.77 ff_cold; residual 1.2 mV or less 21 ns
       after the release. Row ``iq_settle`` now holds the four switch gates against
       vb_ph: 0.91 to 1.70 mV (5 mV).
   * - R4-3
     - Under .op the coupling caps are open and every gate sits at vb_ph: the four
       switches of a side share the current, and neither frozen noise state exists.
     - high
     - mixer_iq_body names the gate nodes (g0 to g270); noise_iq runs a transient from
       the hold, reads the gate levels of each frozen state from it, and holds the core's
       gates at them in the .noise runs; it prints the frozen state's off share.
     - rows ``iq_noise`` (3.26 nV/rtHz at tt, 4.06 at ss_hot, the highest; 6 nV/rtHz) and ``iq_noise_frozen_state`` (2.1e-4 % at ff_hot, the highest; 2 %).
   * - R4-4
     - A lift largest at ss_cold would take the I/Q input compression under 80 mV there
       (hand estimate: 106 mV at a 0.15 V lift, 76 mV at 0.20 V).
     - high
     - Compression of the core with ideal lifted phases at ss_cold was run before vb_ph
       was set (ideal_phases, amplitudes stepped by hand): about 106, 109, 109 and 107 mV
       at lifts of 0.10, 0.15, 0.20 and 0.25 V; the estimate's triode at the IF trough
       does not set in on this core. The lift is capped instead by gain at tt and ff_hot
       and by the ff_cold gate stress. vb_ph is a share of vdd over an NMOS diode's Vgs,
       not a stack of the source level and a switch Vgs (which would stand above vdd):
       the vdd share keeps the on gate a fixed part of the swing under the IF node, and
       the diode adds lift where the switches' Vgs is highest, which the channel's own
       phases need at ss; a copy of the tail level tracked the wrong way
       (doc/failures.md).
     - row ``iq_compression`` at five corners (compression_iq, from the hold):
       117.6 mV at tt, 104.1 at ss_cold (the lowest), 130.2 ss_hot, 125.7 ff_hot, 114.1 ff_cold. vb_ph = vd + 0.38 (vdd - vd) with vd an NMOS diode's Vgs (bias_iq): lifts of 0.19 (ff_hot) to 0.31 V (ss_cold) with ideal phases (core_op_iq); RF pair 0.065 V over its Vdsat at ff_hot, the lowest, with the channel's own phases (row ``iq_rf_headroom``).
   * - R4-5
     - A 6 dB gain row from power-up is out of reach at ss_hot unless the chain's own
       loss goes: 1.5 dB lost from the hold, 3.1 dB from power-up.
     - medium
     - lo_phase rebuilt (input NAND, phase NAND, three tapered inverters into the line)
       so that the lines reach vdd with short edges at every corner; the power-up's
       further loss came from the LO running in the hold, which moved the DC-coupled
       chain's pulse width with a millivolt of its bias (doc/failures.md); the lifted
       gates take the chain off that edge.
     - rows ``iq_hold_gain`` (7.53 dB at ff_hot, the lowest, 7.59 at ss_hot, 9.32 tt) and ``iq_gain_margin`` (7.53 dB at ff_hot, the lowest, 7.58 at ss_hot; 3.20 dB in the first build); lo_phase's
       ``zif_gain_db`` (the chain's conversion of a 2.5 GHz RF to DC at the IF nodes) is
       11.38 dB at ss_hot; the same core from ideal phases gave about 0.1 dB more in
       scratch runs (doc/failures.md).
   * - R4-6
     - Slow devices, 1.08 V, -20 C, low resistor corner: the level conversion stalls;
       mixer_iq gives -52 dB.
     - high
     - The level conversion's feedback resistor 40 kohm, 30 kohm at its low corner.
     - Row ``function_iq_crossing`` (signoff/crossings_iq.toml); phase lines with
       mismatch at ss, -20 C open.
