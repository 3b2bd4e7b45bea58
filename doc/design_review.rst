Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic. Each finding
below is a concrete case that broke the plan, and the design follows the fix. Findings 10 and 11
came from a second reading of the plan and the specification, and findings 12 to 19 from a
review of the first landed netlists and benches, with runs at one corner and at the crossings. Where the table names a run, it is
a bench of ``signoff/haclin.toml`` or a pytest module under ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - Correctors at exactly half weight put the ideal group delay at 271 to 351 us, peaking at
       both band edges and over the 340 us limit.
     - serious
     - The design script sets the corrector weight rho to centre the delay window. The
       datasheet will show the half-weight response beside it.
     - ``tests/test_lerner.py`` (both weights); model rows ``ripple``, ``group_delay_min`` and
       ``group_delay_max``; the datasheet's plot of both weights
   * - 2
     - Sign and sample timing of each section were fixed in the model's own code, so the high
       corrector summed one sample late (least delay 254.6 us, stopband 34.2 dB, 10 kHz gain
       moved by 0.05 dB) would pass.
     - serious
     - sum_sh is measured one input at a time for each section's sign, weight and sample delay,
       and the model takes the sign and timing from a short clocked run of sum_sh of its own.
       On the circuit the slip is worse than a delay (Real-number model in the design notes).
     - bench ``sum_taps`` with rows ``sum_tap_delay`` and ``sum_tap_signs``; planted fault
       ``high_corrector_phase`` fails ``sum_tap_delay``, and ``high_corrector_phase_model``
       fails ``group_delay_min``
   * - 3
     - kT/C noise was underestimated with 4 pF integrators (210 to 313 uV at 85 C from the
       switched capacitors alone), because the sections add noise in power while their signals
       cancel.
     - serious
     - Integrating capacitors of 50 to 80 units of 100 fF, and a noise budget of 220 uV kT/C,
       150 uV OTA, 50 uV vcm and bias.
     - bench ``noise`` at tt and ss_hot; ``tests/test_statespace.py`` (one section's kT/C)
   * - 4
     - With 40-unit integrators no integer unit set held the pole angles to 0.02%, and
       rounding alone gave 259.9 to 343.1 us and 2.01 dB.
     - serious
     - Integer search over 50 to 80 unit integrators and summing capacitors up to 30 units,
       holding 0.02% on angle, 3e-5 on radius and 0.3% on residue, with every margin stated
       from the rounded units.
     - ``tests/test_units.py``, where the three rounding limits are listed misses (see the design
       failures)
   * - 5
     - Rounding at 0.02% and parasitics at 0.05%, both adverse, took the least delay to
       259.9 us before mismatch.
     - serious
     - Parasitic error on any pole angle is held to 0.02% by the same drawn cell and wiring in
       every section. The schematics carry estimated wire and plate loads.
     - model rows, with every capacitor of the extracted biquad read in place
   * - 6
     - The settle bench could not resolve 0.05% of a 15 mV step at a 0.9 V node with default
       tolerances.
     - serious
     - The integrator's virtual ground is preset by ``.ic`` so that one transfer moves the OTA
       output by about 0.4 V, and the run uses reltol 1e-6 and vntol 10 nV.
     - bench ``settle``, which also runs at a tenfold tighter tolerance and measures a 30 ns RC
   * - 7
     - Transmission gates with a standard-threshold pfet barely conduct near 0.9 to 1.0 V at
       ss_cold and 1.62 V.
     - serious
     - Gates at swinging nodes pair nfet_01v8_lvt with pfet_01v8_lvt. Switches to vcm are
       nfet_01v8_lvt with L of 0.5 um.
     - bench ``switch_sweep`` at ss_cold and ss_hot
   * - 8
     - States scaled for a full-scale sine overload on a square wave, because a section's
       impulse response has an L1 norm 1.27 times its peak gain.
     - serious
     - Full scale is 0.5 Vpp for a sine and 0.4 Vpp for any waveform, and the unit search
       holds every state within 0.4 V by the L1 norm.
     - ``tests/test_units.py`` (state scaling); ``make model-records`` (full-scale sines and
       squares and 1 dB over, recorded in the design notes; the model does not clip, and no
       state reached the swing)
   * - 9
     - The whole-filter run would take 26 to 33 minutes a corner with a 2 ns step cap.
     - serious for CI
     - The filter bench sets a maximum step of 10 ns, logs its wall time, and the budget stays
       15 minutes a corner.
     - bench ``filter`` (``wall_s``)
   * - 10
     - No run measured a biquad's own sample timing. A section with phi1 and phi2 exchanged
       would still pass the sum_sh run, the model rows and the 10 kHz gain, while its least
       delay fell to about 259 us.
     - serious
     - A bench steps vin into each transistor biquad and sum_sh on its own and fits vout, sample
       by sample, to the model of the same units at shifts of -1 to +2 samples. The step falls in
       the half period that exposes the section's sign (phi2 for positive, phi1 for negative
       sections). Exchanging phi1 and phi2 in biquad_13k33 gave a delay of +1 sample, and in
       biquad_12k50 of -1, at tt. The model takes each tap's timing from a short run of its own,
       which this bench confirms at length.
     - bench ``section_taps`` with rows ``section_tap_delay`` and ``section_tap_signs``
   * - 11
     - The delay window left out the held output. The staircase at vout adds half a clock
       period to the delay of the samples, and any half period of latency adds more, so a draw
       read at 339.5 us could truly be over 340 us.
     - serious
     - Group delay is defined from the continuous input to the held output. The design script
       adds the realisation's latency of one clock period (half a period from sampling to the
       output step and half a period of hold) and centres rho on that window. The model must
       report the same held-output delay.
     - ``tests/test_lerner.py`` and ``tests/test_units.py``; model rows, whose response runs from
       vin to the held vout
   * - 12
     - The filter bench fitted the 10 kHz gain to ngspice's raw, unevenly spaced points of vout,
       which dip when Cd connects in phi1 and at the start of phi2, where the solver packs its
       points. On one tt waveform the raw fit gave -0.660 dB, a uniform grid -0.631 dB and the
       held value -0.432 dB, so the model agreement row would carry 0.23 dB of bench error.
     - serious
     - The gain is fitted to the held samples, vout 30 ns before the end of each phi2, over the
       last 0.2 ms, with the phase taken at the centre of each stair. At a09d92f, ``signoff sim
       signoff/haclin.toml filter --corner tt --samples 0`` read -0.434 dB and 91.60 deg, where
       the state-space model of the same units gives 91.60 deg.
     - bench ``filter``; ``tests/test_bench.py`` (staircase with glitches, factor of 2, sign,
       one-sample shift)
   * - 13
     - The phase-margin bench used lumped copies of four feedback configurations and missed the
       worst one. On the real section netlists, by double injection at the OTA input gate, OTA1
       of the negative sections in phi1 read 45.4 deg at ss_cold, because their output carries
       neither c_couple nor a summing capacitor then. With that fixed, OTA1 of the 10.8 kHz
       section in phi2 read 53.9 deg at ff_cold.
     - serious for the row
     - ``ota_loop`` breaks all 26 loops (both OTAs of every section in static phi1 and phi2, and
       sum_sh in both phases) in copies of the real netlists, each with its own bias_ref. The
       negative sections carry a 2 pF MIM load on their output and the 10.8 and 13.3 kHz
       sections 1 pF. At d34e601 the worst loop is OTA1 of the 7.5 kHz section in phi2, 55.02
       deg at ff_cold and 58.9 deg at ss_cold.
     - bench ``ota_loop``, row ``ota_phase_margin``
   * - 14
     - The settle bench started from a preset charge with phi1 already on, so it left out the
       phase lag, the switch RC and OTA1 following OTA2 within phi1.
     - serious
     - ``settle`` opens in phi2 with both states at the low end of the swing and vin at the top
       of the full-scale sine, and counts from the phi1 edge, both OTAs moving through their
       real switches. A run of each section at ss_cold found the 13.3 kHz section slowest (347
       ns at the first bias), and the bias current was raised 8%, which gave 325 ns. The drawn
       section is the 7.5 kHz one (see the layout notes).
     - bench ``settle``, row ``ota_settling``, in both configurations
   * - 15
     - The sum_sh OTA is the biquads' cell and leaves part of its phi2 transfer unsettled.
     - moderate
     - Kept, and budgeted. The bench measures the transfer left at the end of phi2 against the
       phase held a period longer (about 1% at ss_cold). The error acts as a pole near the
       origin in the held output, and the state-space model moves the group delay by 0.02 us
       for 1% and 0.06 us for 3%, so our own row allows 2%.
     - row ``settle_residue_sum``; ``python -m haclin.budget``
   * - 16
     - The noise estimate left out the OTA output noise sampled by c_couple, c_freq and the
       sum_sh capacitors.
     - serious for the row
     - Added, as ``noise_sampled_uv``. It came to about 180 uV at tt, not the 30 uV first
       estimated, because OTA1 holds in phi2 with a light load and its broadband output noise
       folds into the band. The bench now takes each section's own loads and the corner's
       capacitors, and larger MIM loads on the main sections narrow that noise, to 273.0 uV
       at tt and 280.3 uV at ss_hot on 20cd015 (doc/failures.rst).
     - bench ``noise``; ``tests/test_noise.py``
   * - 17
     - At ff, 1.62 V and 85 C the OTA's gain at the top of the swing was 64.1 dB against 66 dB,
       with the folding sources at the edge of saturation.
     - serious for the row
     - The folding sources are twice as wide (136/1.5 um) and their bias diode with them. The
       crossing read 67.2 dB at dbfa6dd and 66.5 dB after the bias current rose 8%.
     - row ``ota_gain_swing_high_fast_hot``
   * - 18
     - At 1.98 V and 85 C the tap benches read section weights 7.7% low to 9.5% high, from a
       5 mV drift of the held output from sample to sample at the default reltol.
     - serious for the model
     - ``sum_taps`` runs at reltol 1e-5 and again at 1e-6. At that crossing every weight was
       within 0.25% of its units and the two runs agreed to 0.004% (40fd305).
     - row ``sum_tap_tolerance``
   * - 19
     - The start-up pull-up of bias_ref drew 1.1 uA at tt and 2.1 uA at ff_cold, against a
       comment of well under 1 uA.
     - minor
     - Four of the 0.42/20 um devices in series draw 0.29 uA at tt and 0.56 uA at ff_cold.
       Start-up takes 2.6 to 4.3 us.
     - bench ``bias_start``, fault ``startup_kick_gate``

Review of the drawing step
--------------------------

A second review, of the plan's steps beyond the specification, found the six cases below before
the other sections and sum_sh were drawn. They keep that review's numbers, 19 to 24, which are
not the findings above. Finding 23 concerns power-down, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 19
     - The circuit faults patch ``spice/sum_sh.spice`` and ``spice/bias_ref.spice``. Once a cell
       is drawn every bench simulates its extraction from the unpatched GDS, so the faults stop
       acting.
     - serious
     - ``layout/biquad.py`` and ``layout/sum_sh.py`` take every device, size, finger count and
       net from the cell's netlists, and ``make layout`` extracts and merges every drawn cell.
       ``high_corrector_phase`` and ``high_corrector_phase_model`` are netlist patches with
       ``build = "make layout"``, so the drawn sum_sh carries them. bias_ref is not drawn yet,
       so ``startup_kick_gate`` still acts on its schematic.
     - faults ``high_corrector_phase``, ``high_corrector_phase_model``, ``startup_kick_gate``
   * - 20
     - Magic writes one transistor per finger (173 in a section against 44 in its schematic),
       which would make the whole filter about 2.4 times slower.
     - serious
     - Sign-off simulates Magic's netlist with each device's parallel fingers merged
       (``python -m haclin.fingers``, ``extracted = "$merged"`` in all three configurations),
       43 transistors a section and 62 in sum_sh, every capacitor kept.
     - the merged and Magic's netlists compared at ss_cold (design notes, Merged fingers);
       ``tests/test_fingers.py``
   * - 21
     - The shared array code puts a line for every plate net in every channel, 206 lines for
       sum_sh's 16 plate nets, which overflows its area budget.
     - serious for the step
     - sum_sh's array is planned row by row (``assign_rows``), with few capacitors in each row
       and so few lines in each channel (80 to 110). The sections are 70,562 to 87,650 um2 and
       sum_sh 82,923 um2, within 90,000 and 100,000 um2.
     - rows ``area_*`` of ``haclin_biquad.toml`` and ``sum_area`` of ``haclin_sum_sh.toml``;
       ``tests/test_sum_sh_layout.py``
   * - 22
     - Settling margin goes to the drawn sum_sh and the wire between the cells, which vanishes
       from every netlist once a section loses its estimated loads.
     - serious
     - The 40 fF wire to sum_sh stays in ``spice/haclin.spice`` and in every settling deck, whose
       section output drives the drawn sum_sh. sum_sh then held the negative sections' outputs
       in phi2 for up to 622 ns at ss_cold, and now has two OTAs. The 9.17 and 12.5 kHz sections
       still miss 400 ns at ss_hot and ss_cold (pending, three attempts in doc/failures.rst), and
       the 360 ns design target is missed by five sections at the ss corners.
     - the six ``ota_settling*`` rows of ``haclin_biquad.toml``
   * - 23
     - A power-down released at any time lets the next clk edge start one phase while the other
       delayed phase is still high.
     - serious
     - Not built yet: power-down comes in the next step, with the fix that the review gives.
     - none yet
   * - 24
     - The schematics drew each transistor as one wide finger, while the layout draws many
       narrow ones, and the kit's models depend on the width of each finger.
     - moderate
     - Every schematic states the fingers that its layout draws (``nf``). On the 7.5 kHz
       section at ss_cold the schematic's settling went from 337.95 to 348.74 ns and the
       extracted one from 380.8 to 380.93 ns, so the two now differ by 32 ns instead of 43 ns.
     - ``settle`` with and without ``--schematic``

The last landing's review also asked for these repairs, made with the cells above:

.. list-table::
   :header-rows: 1
   :widths: 38 40 22

   * - Repair
     - Result
     - Run
   * - CI back within its time-outs
     - KLU in the filter deck and merged fingers. Alone, the whole filter at ff_cold took
       14 min 31 s on be367e5 (803.7 s of ngspice), and its time-out is 60 minutes. ``.ci/run`` in
       a fresh clone of 84f2cb3 passed in 39 min 59.8 s on 8 cores, and on dc5e08e in
       36 min 52 s (README).
     - ``filter`` at ff_cold, alone
   * - statespace and units imported each other
     - ``Section``, ``Summer``, ``Design`` and ``pole_of`` live in ``haclin.statespace``, which
       imports nothing of units.
     - pytest
   * - The filter's supply current rings from step to step under trapezoidal integration
     - At tt the mean power read 1.2502 mW with the bench's trapezoidal integration and
       1.2496 mW with gear (order 2) on the same netlists, 0.05% apart.
     - ``filter`` at tt on a89fee2, and its deck with ``method=gear maxord=2``
   * - ``make filter`` and ``make model`` failed on a fresh clone
     - Every target that simulates builds the layout and the merged extractions first. Both
       passed in a fresh clone of 171bdc4 with an empty HOME (7 min 57 s and 1 min 40 s).
     - ``make filter``, ``make model``
   * - Release
     - ``signoff run --release`` on be367e5: ``haclin.toml`` and ``haclin_sum_sh.toml`` ended
       SIGNOFF PASS, with every planted fault caught. ``haclin_biquad.toml`` ended SIGNOFF FAIL
       on the two settling rows that stay pending, with DRC, LVS and extraction clean on all
       seven cells. The last lines are in the README.
     - ``signoff run --release`` on the three configurations
