Design failures
===============

Each failure met while designing, with its cause and its fix. The runs named are
``signoff sim signoff/haclin.toml BENCH --corner CORNER --samples 0``.

Near-vcm switch too resistive at ss_cold
----------------------------------------

The first ``sw_n`` (nfet_01v8_lvt, w = 2 um, L = 0.5 um) measured 45 kOhm at vcm + 0.1 V at
ss_cold in ``switch_sweep``. At 1.62 V and -40 C its gate overdrive at vcm is only about 0.1 V, and
it is off above about 0.95 V. The nfet switch is therefore kept to virtual grounds and plates
returned to vcm, where it conducts through its lower terminal, and it is judged at vcm +-50 mV.
It was widened to 2, 6 and 16 um for the 0.2, 1 and 3 pF capacitors, sized so that the two
switches a capacitor settles through stay under 11 ns in series.

Non-overlap gap collapsed at ff_cold
------------------------------------

The first ``phase_gen`` set its gap and its delayed-phase lag with the output drivers alone, and
``phase_gap`` at ff_cold gave a 0.6 ns gap and a 1.4 ns lag. Long-channel delay lines (L of 2.3 and
2.6 um) were added in the cross-coupled feedback and in the delayed path, which gives 7.7 to 17.3
ns of gap over the four corners.

Transmission gate with a standard-threshold pfet
------------------------------------------------

``switch_sweep`` measures the gate of nfet_01v8_lvt and a 4 um pfet_01v8 at 654 kOhm near 0.95 V
at ss_cold (L = 0.35 um), so every transmission gate uses pfet_01v8_lvt. The design review had
predicted 50 to 58 kOhm for this case from single-device runs at other lengths. Both confirm the
dead band.

Operating point lost at ff_cold in the filter bench
---------------------------------------------------

The first ``filter`` run at ff_cold read a 10 kHz gain of -3.66 dB and took 979 s. Its log shows
that gmin and source stepping both failed, so ngspice fell back to a transient operating point that
dropped the integrator presets, and the fit saw the sections still ringing up. Every virtual
ground is a floating node at DC, and with both it and the OTA output held by ``.ic`` the solver had
no path to converge. ``rshunt=1e12`` in the bench gives each node a DC path (a leak of seconds on
8 pF), and the operating point then converges with the presets held. The bench helper now voids
any run whose log shows that source stepping failed.

Settle measurement taken on the clock edge
------------------------------------------

The first ``settle`` deck took the end-of-phase value where phi1 crossed vdd/2, which is already
inside the falling edge. The edge kicks the output by about 4 mV, so every run read as unsettled
at the end of the phase (920 ns). The phase is now taken to end where clk starts to fall, a few
nanoseconds before phi1 does, and the error is counted only before that point.

sum_sh starting at a rail
-------------------------

The first ``sum_taps`` run started sum_sh from its operating point, where its integrator has no
DC path and sits at a rail. The output took four periods to come back, and every tap read as moved
before its step. The bench now presets the output and virtual ground of each sum_sh to vcm.

Reference core stack too tall at 1.62 V
---------------------------------------

pfet_01v8 has a threshold of about 1.02 V at tt and 1.17 V at ss_cold, too much for the
reference's core stack at 1.62 V. The core mirror of ``bias_ref`` uses pfet_01v8_lvt.

Low gain at the top of the swing
--------------------------------

With an lvt pfet cascode (L = 2 um) at 0.18 V of source-drain voltage, gm/gds was only about 20,
and ``ota_loop`` showed 56 dB with the output at vcm + 0.45 V at ss_hot. The cascode is now a
standard pfet_01v8 at L = 1 um.

Folding node collapse in a large step
-------------------------------------

The folding sources carry less current than the tail. In the 0.4 V step of ``settle`` one folding
node fell onto the tail, and the far input device took the excess, which left about 10 uA to slew
the output. Two small nfet_01v8_lvt diodes from vdd hold each folding node about 0.75 V below vdd
in a step and are off in normal operation. A narrow mirror (4.2/4 um) also limited the falling
slew to 0.6 V/us, because it must sink the whole source current in a step, and it is now 14/2 um.

OTA noise over the budget at ss_hot
-----------------------------------

The first OTA gave ``noise_uv`` of 317.6 at ss_hot (limit 300), with the OTAs adding 190 uV at tt
against the 150 uV share. Its input-referred noise was 69 nV/rtHz at 10 kHz, mostly the flicker
of a regular-threshold nfet mirror, and 28 nV/rtHz white, because the folding sources (gm/ID 15)
and the mirror had more gm than the input pair. The second OTA has a 68/1 um input pair, sources
at gm/ID 13 and an nfet_01v8_lvt mirror, whose flicker is far lower. About 95% of what is left is
white noise folded from above half the clock.

Slow settling in the section with the least feedback factor
-----------------------------------------------------------

The second unit set put 38 units of c_damp on vg1 of the 7.5 kHz section, a feedback factor of
0.59 for OTA1 against the 0.75 it was designed for. ``settle`` on that section read 572 ns at
ss_hot and 629 ns at ss_cold (limit 400), where the 10.833 kHz section (0.76) read 299 ns at
ss_hot. The cause is the product form of the damping: a small coupling capacitor needs a large
damping capacitor. The unit search now keeps the feedback factor of OTA1 at 0.70 or more in the
positive sections, whose summing capacitor also loads OTA1 in phi1, and at 0.55 or more in the
negative ones. That alone gave 404 ns at ss_cold, so the OTA's tail and folding currents were
raised by 15% (33 and 22 uA), which gave 362 ns there.

Start-up read as failed with wide cascodes
------------------------------------------

With 96 um pfet cascodes, ``bias_start`` read 999 us at tt, because the reference current
alternated by 1.2% from one 0.5 us step to the next and never stayed within 1%. It disappears at a
2 ns step, so it is a simulator artefact, but the cascodes were cut to 64 um and then 72 um with
less gate load on vcp.

Rounding limits of the unit search missed
-----------------------------------------

The plan holds rounding to 0.02% on each pole angle, 3e-5 on each radius and 0.3% on each residue,
with integrators of 50 to 80 units and summing capacitors of at most 30. The search
(``python -m haclin.units``) cannot meet all three together with the noise and settling the
circuit needs. These attempts were made:

1. Loop capacitors up to 30 units and the residue taken against the fixed scale of -0.5 dB: angle
   0.031%, radius 3.3e-5, residue 1.23%, delay margins 4.0 and 3.9 us.
2. Loop capacitors up to 40, Cd one or two units under Cf, and the residue taken against the best
   common scale. With kT/C held to 240 uV at 85 C the least common overshoot is 1.23 times the
   limits. Meeting all three limits needs states near 0.2 V, which gives 607 uV of kT/C.
3. The feedback factor of OTA1 held at 0.70 or more in the positive sections (see the settling
   failure above): angle 0.051% (7.5 kHz section), radius 6.8e-5, residue 0.72%.

The design keeps the third set, because the response of the rounded units still has its margins:
ripple 1.17 dB, delay 264.1 to 335.2 us from vin to the held output, stopband 50.1 dB, and kT/C
of 200 uV at 27 C and 219 uV at 85 C. The limits stay as strict expected failures in
``tests/test_units.py``, and the row ``units:rounding`` stays in ``signoff/pending``. A wider
integrator range of 50 to 100 units would meet the pole limits at about 230 uV of kT/C.

Phase margin lost in the hold phase
-----------------------------------

The first ``ota_loop`` deck measured the OTA only in the integrator and sum_sh configurations of
the transfer phase, and gave 77 to 80 deg. In phi2, though, OTA2 has nothing on vg2 but wiring,
so it works at a feedback factor near 1, with only c_damp (1.1 pF in the 10.833 kHz section) and
plates on its output. There the margin was 44 deg at tt and 35 deg at ss_cold, because the unity
gain frequency reached the folding-node pole near 28 MHz. Narrower pfet cascodes moved that pole
up (63 deg with 24 um) but cost 6 dB of gain at the top of the swing at ss_hot (61 dB). Instead,
each biquad has a 2 pF MIM load on v2, which costs OTA2 little because its own transfer is small,
and brings the margin in that configuration to 60 deg at ss_cold. ``ota_loop`` now measures all
four configurations (integrator, OTA1 and OTA2 in phi2, sum_sh) and reports the worst, which is
OTA1 of the 7.5 kHz section in phi2 at 56.8 deg (ss_cold).

Whole-filter run over 15 minutes at ff_cold
-------------------------------------------

With gear integration the ``filter`` run took 457 s at tt but 970 s at ff_cold when all four
corners ran together. ff_cold needed 6.2 Newton iterations a time point against 3.7 at tt. The
bench now uses trapezoidal integration, which took 297 s at tt and 730 s at ff_cold in single
runs. The 10 kHz gain moved by 0.03 dB against gear at both corners.

Start-up pull-up drawing over 1 uA
----------------------------------

The pull-up of the ``bias_ref`` start-up was one pfet_01v8_lvt of 0.42/20 um with its gate at vss,
meant to draw well under 1 uA. At the operating point of ``bias_ref`` alone it drew 1.13 uA at tt
and 2.11 uA at ff_cold, because the device is in strong inversion with the whole supply on its
gate. It is now four such devices in series, which draw 0.29 uA at tt, 0.15 uA at ss_hot, 0.17 uA
at ss_cold and 0.56 uA at ff_cold. ``bias_start`` still reads 2.6 to 4.3 us over the four corners,
and the planted fault ``startup_kick_gate`` still holds the reference at zero current.

Filter gain fitted to the dips of vout
--------------------------------------

``filter`` first fitted the 10 kHz tone to ngspice's own points of vout. These are unevenly
spaced, and most of them fall in the short dips of vout when Cd connects in phi1 and at the start
of phi2, so the fit leaned on the dips and read -0.660 dB at tt. The bench now fits the held
output, read 30 ns before the end of each phi2 over the last 0.2 ms, as a sampled sine whose
phase is taken at the centre of each stair (the input sample plus one period). On the tt run
(``signoff sim signoff/haclin.toml filter --corner tt --samples 0``) it reads -0.434 dB and a
phase of 91.60 deg, against 91.60 deg from the state-space model of the netlists' units with
ideal OTAs.

OTA output noise sampled by the capacitors left out
---------------------------------------------------

The first ``noise`` bench took the OTAs' noise only from their virtual grounds. It left out the
error that a capacitor keeps when it samples an OTA output, above all c_couple taking v1 from
OTA1 while it holds in phi2 with a light load (18 nV/rtHz flat to 30 MHz, 134 uV rms above half
the clock at tt in the 10.833 kHz section), and c_freq taking v2 at the end of phi1. With these
terms (``signoff sim signoff/haclin.toml noise --corner tt --samples 0``) the estimate rose from
251 to 318.7 uV at tt and from 276 to 350.9 uV at ss_hot, over the 300 uV limit at both. The
sampled outputs alone give 181.9 uV at tt and 201.3 uV at ss_hot. The noise row is missed and
stays so until the OTA or the capacitor sizes change. The same run also showed that the 1 Gohm
resistor that holds each noise testbench's DC point added 32 nV/rtHz at 10 kHz to the output of
an OTA with a 2 pF feedback capacitor, so it is now noiseless. That alone moved the
virtual-ground part from 151.1 to 145.6 uV at tt.

The CI run on c7ec978 then read 323.7 uV at tt and 356.0 uV at ss_hot. We worked on it in four
steps, each run with ``signoff sim signoff/haclin.toml noise --corner C --schematic``:

#. The bench itself. It gave every section the mean unit counts of the six, hand-typed loads
   that left out the sections' own MIM loads (2 pF on v2 in every section, 1 or 2 pF on the
   output of four), and ideal 100 fF units at every corner. It now builds each OTA's
   configuration section by section from the unit arrays, with the fixed loads copied from the
   section's netlist, and takes kT/C with the corner's unit, measured in the same deck (114.48
   fF at ss_hot, where the kit's caps are high). This gave 292.6 uV at tt and 300.2 uV at
   ss_hot, still over the limit at ss_hot.
#. Decoupling the four bias lines with 20 pF each (ideal capacitors, a trial only) moved the
   OTA part from 212.3 to 210.4 uV at tt. The twenty OTAs of the deck already filter the
   reference's noise with their gates, so this was dropped.
#. Larger MIM loads on every output: 1 pF on the 7.5 kHz section's output, 2 pF on the 10.8
   and 13.3 kHz ones, and 3 pF on every v2. This gave 287.6 uV at ss_hot, but the 13.3 kHz
   section then took 375 ns to settle at ss_cold, too close to the 400 ns row once drawn.
#. Loads where the noise weighs and the settling allows it. The main sections carry larger
   loads (3 pF on the output and 4 pF on v2 in the 9.17 and 10.8 kHz sections, 3 and 3 pF in the
   12.5 kHz one, 1.5 and 3 pF in the 7.5 kHz one), and the corrector sections keep what the phase
   margin needs. On 20cd015 this gives 273.0 uV at tt and 280.3 uV at ss_hot, and the slowest
   section settles in 348 ns at ss_cold with estimated wiring (doc/design.rst, Settling).

The OTA itself was left alone. About half of its sampled noise comes from the folding sources and
the mirror, whose gm could only fall by giving up the headroom that the swing rows need.

Phase margin missed on the real section netlists
------------------------------------------------

The first ``ota_loop`` deck put each OTA in a lumped copy of a few feedback configurations and
missed the worst one. The bench now breaks the loop at the input gate of every OTA inside the
real section and sum_sh netlists, held in static phi1 and phi2 by DC levels on the phase lines,
each loop with its own bias_ref and vcm. A section's output carries the real sum_sh, and sum_sh
is driven by the six real sections. The loop gain comes from Middlebrook's double injection
(voltage and current), which is exact whatever the gate and network impedances, where the
voltage probe alone read 5 deg high on the worst loop. With ``signoff sim signoff/haclin.toml
ota_loop --corner X`` the worst loop is OTA1 of the 6.667 kHz section in phi1 at every corner:
51.9 deg at tt, 56.4 deg at ss_hot, 45.4 deg at ss_cold and 46.4 deg at ff_cold, against the
55 deg limit. In phi1 a negative section's output carries neither c_couple nor its summing
capacitor, so OTA1 runs with only c_int1 and wiring on its output and reaches the folding-node
pole. The OTA or the section load must change to meet the row. The negative sections now carry
a 2 pF MIM load on their output, which took that loop to 64.9 deg at ss_cold, and the next worst
(OTA1 of the 10.8 kHz section in phi2, 53.9 deg at ff_cold) got 1 pF, as did the 13.3 kHz
section. At d34e601 the worst loop is OTA1 of the 7.5 kHz section in phi2, 55.02 deg at ff_cold.

Unit count misread at the cap corners
-------------------------------------

The first ``sections`` bench read each capacitor's unit count as its capacitance over 100 fF.
At tt it read every count right, but at ss_hot, ss_cold and ff_cold it found 38 of the 44
capacitors wrong in every sample, because the kit's cap corners move every MIM by +14.5% (cap
high) and -13.4% (cap low), so 80 units read as 92 or 69. The ratios, which are all the filter
depends on, were unchanged. The bench now divides by the corner's unit, the median over all
capacitors of value over netlist count, which one wrong capacitor cannot move, and a row holds
that unit to 99 to 101 fF at tt.
Dummy fingers that LVS kept
---------------------------

The first layout ended the input pair with dummy fingers whose gates were on vss and whose
strips were on the tail. LVS counted 26 nfet_01v8_lvt against 24, because it drops only dummies
with every terminal on one net. The dummies of every interdigitated device now have their gates
on the common source as well, and LVS matches.

Settling lost to the array's channel lines
------------------------------------------

With the earlier settle deck, which measured OTA1 alone, the first extracted layout settled in 421 ns at ss_cold against 333.5 ns on the
schematic (limit 400). Every unit row had its own top-plate and bottom-plate lines across the
whole array, and their capacitance to the substrate and to the neighbouring lines loaded vg1
and out by 360 and 490 fF to vss. A vss line between every two signal lines and wider line
pitches cut the coupling between signal nets (vg1 to vg2 from 213 to 22 fF) but only reached
412 ns, and a wider unit pitch made it worse (414 ns) because the lines got longer. Letting
even rows take their plates up and odd rows down, so that one channel serves the rows on both
its sides, halved the channel lines and gave 398.8 ns. The present deck measures both OTAs and gives
351.0 ns at ss_cold on the same layout.

OTA gain short at the top of the swing at ff, 1.62 V, 85 C
----------------------------------------------------------

The OTA read 64.1 dB with its output at vcm + 0.45 V at ff, 1.62 V and 85 C with passives low,
against 66 dB. The constant-gm bias gives the most current there, and the 68/1.5 um folding
sources sat at 0.19 V of vsd with a vdsat of 0.15 V, so their output conductance was 12 uS. The
folding sources are now 136/1.5 um, with the vbp diode doubled to match, and the crossing reads
67.2 dB (66.5 dB after the bias rose 8%). Widening the pmos cascodes too gave 68 dB but cost 4 deg
of phase margin at ss_cold, so they stay 72/1 um.

Settling stress out of the input range
--------------------------------------

The first clocked settle deck pushed the charge of a 0.4 V output step into each virtual ground
within 5 ns of the phi1 edge. vg1 jumped by 1.4 V, above vdd at 1.62 V, and the figure (369 ns at
ss_hot) measured the pair's recovery from a state that no transfer reaches. The deck now starts
from the largest real transfers (states at the end of the swing, vin at the top of full scale)
and moves them through the section's own switches.

Drawn section's capacitors read high
------------------------------------

On the extracted 7.5 kHz section the ``sections`` bench reads every capacitor 5.0 to 8.5% above
its units (c_int1 8410 fF for 80 units, c_in 217 fF for 2). Magic puts about 5.4 fF of wiring
between the plates of every unit, and the channel lines add more to the small c_in and to
c_damp. The shares differ, so the pole angle moves by 0.29% (4.970 against 4.956 deg at tt) and
the least delay of the state-space model falls from 264.2 to 261.0 us at tt, and to 259.8 us in
one of 32 mismatch samples. The array's wiring was then reworked (next entry), and on ef57e96
every capacitor reads 0.23 to 0.28% high at tt with no unit read back wrong.


Small top-plate contacts alone moved the pole further
-----------------------------------------------------

The 5.4 fF between the plates of every unit came from the generator's full met4 top plate,
because Magic counts met4 over met3 as wiring even where capm lies between them. Contacting each
unit by a small met4 pad cut that to about 0.3 fF a unit, and ``unit_errors`` read 0 at tt. The
uneven part stayed, though. The top-plate and bottom-plate trunks of c_in, c_freq and c_couple
ran side by side on the 2 um pitch left of the array, for up to 170 um, and the lines at the
edges of the top-plate channels ran 1.5 um from the bottom plates of the rows beside them. c_freq
then read 0.96% high against 0.40% for c_int1, the angle moved to 4.975 deg (4.956 on the
schematic) and the least delay at tt fell to 260.7 us. The array's trunks are now ordered by
plate with vss between the two groups, and every top-plate channel has a vss line at both
edges. Every capacitor then reads 0.23 to 0.28% high at tt and the angle is 4.956 deg.


Tap arrival read a period early under the phase fault
-----------------------------------------------------

The model's first tap run compared every phase end of vout with the last phase end before the
step. With the high corrector on the wrong phase, vout sits about 18 mV apart in phi1 and phi2
even with no step, so every tap read as arriving at the first phase end, and the model took the
slip as no slip. Each phase end is now taken against the same phase's end in the period before
the step, and the fault reads phase 1, one period late.

Icarus rejected the first model
-------------------------------

The first ``model/haclin.sv`` passed the section's capacitors as an unpacked array parameter and
chose the stimulus with a ``case`` on a string. Icarus 13 does not take unpacked array
parameters, and vvp did not match the stimulus names in the ``case``. Each section now reads its own values by name from the parameter file, and the stimulus
is chosen by ``if`` and ``else``.

Model run over its CPU time
---------------------------

A model run was to stay near 30 s of CPU, so that 8 samples at four corners and the fault's rerun
fit in CI. The first bench took about 48 s a run, because every ``.ac`` and ``.noise`` run of its
block decks solves the operating point again with gmin stepping (nine and twenty of them). Five
noise points a decade instead of ten saved only 2 s and moved the sampled OTA densities by up to
10%, so they were kept. The noise deck and noise run are now left out on mismatch samples, where
no row reads them, and a sample takes about 26 s.

Whole filter past its 30-minute time-out at ff_cold
---------------------------------------------------

In the CI run of b803074 the ``filter`` bench at ff_cold had not finished after 30 minutes, and
alone it took 2012 s. A 40 us cut of that deck at ff_cold (netlists of b803074, the machine
loaded by four to eight other runs) wrote 11,384 time points, 2,175 of them rejected, with 7.6
Newton iterations a point against 3.7 at tt. Device evaluation took 318 s of its 411 s, the
factorisation 53 s and the solve 16.5 s. Sixty per cent of the points fall within 40 ns of a
clock edge, about 125 an edge, because phase_gen's edges at ff_cold are fast, and phase_gen
alone with its 2 pF loads needs 6.6 iterations a point at ff_cold against 3.5 at tt. So the cost
is device evaluations at the edges. A larger time-step cap (20 ns: 399 s), gear (450 s), trtol 14
(450 s), itl4 30 (374 s) and xmu 0.45 (367 s) did not help. KLU cut 10% (369 s), and merging
Magic's parallel fingers cut the drawn section from 173 transistors to 43. With both, on
a89fee2 (all seven cells drawn, merged), the same 40 us cut took 96 s with 11,307 points, and the
whole ff_cold run 788 s of ngspice under a load of eight to twelve runs. Device bypass
(``bypass=1``) saved another 10% but took more iterations, so it was left out.

Negative sections held up by sum_sh in phi2
-------------------------------------------

With sum_sh drawn and on every settling deck, the negative sections read 503 ns (6.67 kHz),
622 ns (9.17 kHz) and 612 ns (12.5 kHz) at ss_cold on a89fee2. The time was spent in phi2, where
the section's Cs connects its output to sum_sh's vg. sum_sh's loop works at a feedback factor near
0.14 into the 5 pF load, so its unity-gain frequency in phi2 was 0.89 MHz at ss_cold
(``sum_loop``) and vg recovered with a 180 ns time constant. OTA1 of the section holds its output
with gm times its own feedback factor, about 160 uS, so the output followed vg at about Cs over
(160 uS times 180 ns), 7%, and stayed outside its 0.05% band for most of the phase. The plan gives
sum_sh 80 uA, so sum_sh now has two OTAs in parallel: 343, 420 and 412 ns at ss_cold on 65ec547
(sum_loop 71.0 deg). A third OTA took phi2 to 342 and 332 ns for 9.17 and 12.5 kHz, and the rows
to 384 and 378 ns, where the sections' own OTA2 is then the slowest, but the filter's power at tt came to 1.434 mW against the 1.4 mW limit (``filter``
on 65ec547 with a third OTA), against 1.342 mW with two and 1.250 mW with one. With the wider OTA cascodes of the next entry the
two sections read 415.2 and 408.5 ns at ss_cold and 409.0 and 401.6 ns at ss_hot (release
sign-off of fd8a1ae), and the two rows stay on the pending list with those figures.

Drawn Cd wiring moved the gain and the model apart
--------------------------------------------------

Cd's top plate swings between vout in phi1 and vg in phi2, so every bit of its wiring to a still
net carries charge as Cd does. The drawn sum_sh puts 146 fF there at tt (2.050 pF switched
against 1.904 pF of Cd), against the 8.8 fF estimate that the schematic carried. The leftover
pole moved from +0.05 to -0.02, the 10 kHz gain at tt from -0.432 dB (b803074) to -0.832 dB
(a89fee2), and the model, which took Cd from its plates alone, read 0.61 dB above the
transistors against the 0.5 dB row. The model now reads Cd as the capacitance that cd_top carries
to every net but vg and out (``cap_sum_cd_switched``), and the difference at tt is 0.031 dB on
b75cbf4. Cd's count is still the one that the unit search chose without that wiring, so the gain
keeps its 0.46 dB loss (-0.890 dB at tt), within its row.

Fault patch lost its context
----------------------------

Writing nf on every switch of sum_sh changed the lines that ``high_corrector_phase.patch``
rewrites, so the patch no longer applied and the fault could not run. The patch was written again
against the new lines, and the fault now rebuilds the drawn sum_sh (``build = "make layout"``).

Finger merge stopped on a scale suffix
--------------------------------------

Magic wrote the perimeter of a wide dummy as ``ps=1.14114k`` in a trial sum_sh with three OTAs,
and ``haclin.fingers`` stopped on it as no number, so no merged netlist was left. It now reads
the SPICE scale suffixes.

Supply and vcm rejection under 40 dB
------------------------------------

The first rejection records on the drawn signal path read 27.9 dB from vdd and 10.4 dB from vcm
at 9 kHz, against our own 40 dB target (design notes, Supply and vcm rejection). The vdd path is
the phase lines, whose high level is vdd, so the channel charge that the top-plate switches
leave on the virtual grounds follows the supply. The phase_gen supply alone gives 30.7 dB. The mend
in the signal path, half-size dummies on the complementary phases at the virtual-ground and
top-plate switches, and the other, a quiet rail for phase_gen, are both still to be built. The
vcm path lies mostly in the OTAs: the 9.17 kHz section alone went from -18.1 to -32.6 dB with
ideal OTAs and only to -20.1 dB with ideal switches, but which effect of the OTA it is has not
been found. Both targets stay on ``signoff/pending``. Recorded again with every cell drawn
(``make -j5 rejection`` on the tree of 87da09a) they read 27.8 dB and 10.4 dB at 9 kHz.

OTA gain at the top of the swing lost to the fingers
----------------------------------------------------

With nf written into the OTA, the crossing row ``ota_gain_swing_high_fast_hot`` (ff, 1.62 V,
85 C) read 65.38 dB against 66 dB in the release sign-off of efcaf84, where it had read 66.5 dB
with one finger a device. Both pmos devices of the output branch sit near 0.18 V there. The
finger width of the cascode's bias diode made to match the OTA's (9 um) gave 65.36 dB, and the
drop below vcp stepped from 28 to 40 um of resistor gave at best 65.38 dB, at the 33 um that it
has. The pmos cascodes are now 96/1.2 um in 8 fingers (from 72/1), and the vcp diode 83/1.2 um at
the same density, which gives 66.34 dB there and 66.85 dB at the low end of the swing. The larger
cascode also settles faster: on the 7.5 kHz section at ss_cold 380.7 ns against 387.3 ns, and
ota_loop's worst loop at ff_cold reads 64.5 deg (schematic runs of ota_swing, extracted settle
and ota_loop on the tree of c702841 with this change).

Delayed phases slower on the drawn phase_gen
--------------------------------------------

The first drawing of phase_gen passed its configuration, but the extracted delay from each phase
to its delayed phase read 8.4 to 20.1 ns over the corners, against the 5 to 15 ns the delay
lines are sized for, and the gap 10.4 to 23.9 ns against 7.7 to 17.3 ns on the schematic. The
long-gate stages of the delay and hold lines are weak, and the drawn wiring on their nodes slows
them by half again. Shortening the delay lines from l=2.3 to 1.8 and the hold lines from 2.6 to
2.1 gives 5.7 to 13.5 ns of delay and a gap of 7.5 to 17.4 ns on the drawn cell (``signoff run
signoff/haclin_phase_gen.toml`` and ``signoff sim ... phase_gap`` at four corners, on the tree of
9b0fb0f).

Bias current moved by the fingers of bias_ref
---------------------------------------------

Drawing bias_ref put the core's wide device and the three mirrors into fingers (nf=4), and the
kit bins its models by finger width. The reference's supply current at tt fell from 25.89 to
25.10 uA, on the schematic with fingers as on the extraction, so every OTA would have lost 3% of
its bias and some of its settling margin. The core resistor went from l=13 to l=12.63 um, which
gives 25.89 uA again (``signoff sim signoff/haclin.toml bias_wake --schematic`` at tt, on the tree
of cee3da1).

The mirrored lines were not checked then. The vbp diode had gone into three 9 um fingers and the
vcp diode into ten of 8.3 um, and at tt vbp rose by 4.1 mV and vcp by 6.1 mV against one finger
each (operating point of bias_ref alone). The OTAs' folding sources, mirrored from vbp, lost about
6% of their current: the whole filter drew 1.2698 mW at tt in the CI run on a9a787f against
1.3425 mW on 228cc7d, and the 9.17 and 12.5 kHz sections settled 6 to 10 ns slower at ss_cold.
Found by swapping cells in 60 us of the whole filter at tt: 228cc7d's bias_ref drew 745.9 uA,
today's 705.5 uA, and 228cc7d's phase_gen changed nothing (704.7 uA). The diodes are now 25.2 um
in three fingers and 73 um in ten, which give vbp within 1.5 mV and vcp within 3.6 mV of the
single fingers at all four corners (vcp read between runs at 72 and 75 um), and the filter at tt 1.3455 mW and -0.8717 dB against 1.3425 mW and
-0.874 dB on 228cc7d (``signoff sim signoff/haclin.toml filter --corner tt`` on the tree of
a7b14a9). The bias current costs gain at the top of the swing: ``ota_gain_swing_high_fast_hot``
reads 66.10 dB against 67.75 dB in the CI run on a9a787f (row 66 dB; ``signoff sim ota_swing`` on
the tree of a7b14a9); with the vcp diode left at 83 um it read 66.09 dB.

Start-up read as unsettled on the extracted reference
-----------------------------------------------------

On the extracted bias_ref the start-up bench read 742.8 us at ss_cold, and the power-down wake-up
bench 145 us at ss_hot. The reference itself had settled (vbn flat to 1e-8 V). The extraction
puts 0.14 pF of vdd to vss wiring right across the bench's ideal supply, and after a fast edge
the trapezoidal rule keeps that capacitor's current ringing by 1 to 3% of the supply current,
which the 1% band reads as never settled. Both benches integrate by Gear now, which reads 6.69 us
and 5.67 us there.

Power-down release bench too slow in one deck
---------------------------------------------

The first ``pd_gap`` bench held 58 copies of phase_gen, each released at its own instant, in one
deck at 0.2 ns steps. At ss_hot it had used 12 minutes of CPU before it was stopped, since every
copy's edges set the step of all. One run a release instant, 30 instants and 1 ns steps, takes
about 100 s on two cores a corner. The 1 ns steps read the gap within 0.6 ns of 0.2 ns steps at
ss_hot.

First phi2 lost to the release flip-flop
----------------------------------------

The first CI run with power-down (on eb02bcc) failed the settling rows of
the 7.5 and 6.67 kHz sections at ss_hot (726.9 and 518.8 ns against 400). The settling decks
open in phi2 from preset states, and phase_gen's new release flip-flop settled at the operating
point with its slave latch stopped, although pd was low. phi2 then never ran in the first half
period, phi1 started from the first rising clk edge as the release requires, and OTA2 of the
7.5 kHz section stepped by 1.1 mV only, whose settling to 0.05% is no measure. A nodeset on the
latch node did not hold it. The latch node is now a net of phase_gen (``release_state``), and
every clocked bench sets it high with ``.ic``, as a filter that has been running would have it.
The 7.5 kHz section read 365.0 ns and the 6.67 kHz section 337.0 ns at ss_hot again (``signoff
sim signoff/haclin_biquad.toml`` on the tree of a9a787f).

CI red on a9a787f
-----------------

The CI run on a9a787f failed in ``haclin.toml`` on two counts. ``pd_vout`` read 0.002 mV, which
signoff takes for a figure printed without its unit. The bench now names it as printed, since
vout does sit within a few uV of vcm in power-down; the row passed in the CI run on 3c08e94. The
model bench stopped at ff_cold on mismatch sample 1, where its tap-arrival run of sum_sh alone
read the 7.5 kHz tap with sign -1 in phase 1 instead of +1 in phase 2, and the model refuses a
tap delay of 0. Ripple, group delay and stopband had no value there, and the planted model fault
could not be judged. In that run vout fell by 11 mV from the phi1 end before the step to the
step's own phi1 end, more than the 10 mV (a tenth of the step) that then counted as an arrival.
It was no drift from the presets: the six runs of that sample are the same deck until the step,
and their vout at the phi1 end before it lay from 0.9808 to 0.9908 V, the wander of the run's
reltol 1e-3. Mend: a tap arrives where vout has moved by half the run's largest move from the
period before, and by a tenth of the step at least (``haclin.taps.first_arrival``; the smallest
tap moves vout by 48 mV or more in that run). Read again from the stored runs of all 36 model
points of that CI run, every tap lands in phase 2 with its sign, and ``signoff sim
signoff/haclin.toml model --corner ff_cold --samples 2`` gave 263.796 us of least group delay at
sample 1 (limit 260).

Model fault missed when mismatch samples left out the tap arrivals
------------------------------------------------------------------

To cut CI's time, a mismatch sample of the model bench once took the design's tap signs, phases
and delays and left out its six tap-arrival runs, on the ground that mismatch cannot move a tap
by a phase; only the nominal run of each corner measured them. The CI run on 5c30db6 then
failed in ``haclin.toml``'s faults: ``group_delay_min`` holds samples only, so the planted fault
(the high corrector summed on the wrong phase) was judged on 32 mismatch samples, each of which
took the design's timing and read 263.29 to 264.21 us, a pass. Mend: every run measures the
arrivals again, and clocks sum_sh with ideal phases for them, since its own switches set the
phase and sample in which a tap lands. At ff_cold one arrival run took 2.1 s of CPU against
14.6 s with phase_gen and read the same phase and sign; the nominal run and two samples took
123 s of CPU against 331 s with phase_gen and gave the figures of the run that had left the
arrivals out (263.819 us least delay at sample 1), and with the fault patched in a copy the model
read 219.0 us at tt samples 1 and 2 (``signoff sim ... model``, tree of df94c74).

CI over its 40 minute aim
-------------------------

With power-down, the clock range and the two drawn cells, the CI run on a9a787f took 62 min 13 s
(476 min 25 s of user CPU time) against our own 40 minutes, and the run on 3c08e94 52 min 44 s.
The benches of many short runs side by side (``sum_taps``, ``section_taps``, the model's block
runs) held most of the CPU time, and the faults ran two cores each after the whole spec check.
Cause and mend are in the design notes (CI's time): shorter tap runs, the tighter-tolerance
settling run in one deck, ideal phases for the model's tap arrivals and three cores a fault.
The CI run on df94c74 took 34 min 54 s and passed.
