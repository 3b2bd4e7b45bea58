Haclin datasheet
================

Haclin is a linear-phase switched-capacitor bandpass filter for SKY130, the channel filter of a
data-communications receive path. It passes the octave from 7.5 to 12.5 kHz with a group delay
of 300 us plus or minus 40 us, and it rejects everything below 3.33 kHz and from 26.7 kHz to half
the clock by at least 36 dB. Six switched-capacitor biquads, one complex pole pair each on a
circle of radius 0.990439, are summed with alternating signs into a damped-integrator
sample-and-hold (z-plane Lerner synthesis after C. A. Lish, "A z Plane Lerner Switched-Capacitor
Filter", sections Synthesis and Implementation). The top cell is ``haclin`` in
``spice/haclin.spice``.

Ports
-----

=======  =========  ===========================================================================
Port     Direction  Description
=======  =========  ===========================================================================
vin      input      signal about vcm, sampled at the end of every phi2 (clock rising edge)
vout     output     held output, valid at the end of phi2, one value a clock period
vcm      input      analog ground at vdd/2, taken by OTA inputs and capacitor plates
clk      input      545 kHz clock, 50% duty, vdd levels (272 kHz to 1.09 MHz, Clock range)
pd       input      power-down, high for power-down, vdd levels
vdd      supply     1.62 to 1.98 V
vss      supply     ground
=======  =========  ===========================================================================

Operating conditions
--------------------

===========================  ==================================================================
Item                         Requirement
===========================  ==================================================================
supply                       1.62 to 1.98 V, -40 to 85 C
clock                        545 kHz (T = 1.835 us), 50% duty, edges of 5 ns or less; phi1 is
                             clk high. phase_gen makes the non-overlapping phases inside. Any
                             clock from 272 kHz to 1.09 MHz can be used, and every frequency
                             and delay of the response then scales by fclk/545 kHz.
power-down                   pd high stops the clock inside and every bias current. vout is
                             held at vcm and the states float. The first phase starts at the
                             first rising clk edge after pd falls, so clk must keep running.
analog ground                vcm = vdd/2 from the chip's reference. The benches feed it through
                             100 ohm with 100 pF of decoupling, and the switched capacitors
                             draw charge from it every phase, so it must be decoupled as well.
input source                 the benches drive vin through 1 kohm. The input sees c_in of every
                             section (11 units of 100 fF) switched each period.
full scale                   0.5 Vpp for a sine and 0.4 Vpp for any other waveform, about vcm
output load                  5 pF, and no less. The sum_sh OTA is compensated by this load, and
                             its phase margin is shown at 5 pF alone. vout is driven by the
                             sum_sh OTA, so a resistive load is not allowed.
output timing                vout settles in the phi2 after vin is sampled, so the stair is
                             centred one period after the sample. It dips briefly when Cd
                             connects early in phi1, so read it near the end of phi2 (the
                             benches read it 30 ns before clk rises).
start-up                     the bias reference starts by itself from a supply ramp. Integrator
                             states start wherever the supply leaves them and decay with the
                             section poles (time constant 0.19 ms).
===========================  ==================================================================

Response
--------

The group delay is taken from the continuous input to the held output, with the hold's latency
of one clock period. The corrector weight (rho = 0.4442) centres the delay window. Exactly half
weight, as in the paper, would put the delay at 271 to 351 us, over the 340 us limit at both
band edges.

The plots below are drawn by ``make datasheet-plots`` from the run named under Results. The first
holds the model's amplitude and group delay over the passband at the 8 mismatch samples of every
corner, the second the nominal tt response from DC to half the clock, and the third the ideal
response at half weight beside the chosen weight.

.. image:: plots/response_mismatch.png

.. image:: plots/response_wide.png

.. image:: plots/corrector_weight.png

Results
-------

The figures come from the CI run on df94c74: ``.ci/run`` in a fresh clone, which runs ``signoff
run`` on the five configurations. ``signoff/haclin.toml``, ``signoff/haclin_sum_sh.toml``,
``signoff/haclin_phase_gen.toml`` and ``signoff/haclin_bias_ref.toml`` ended ``SIGNOFF PASS``.
``signoff/haclin_biquad.toml`` ended ``SIGNOFF OPEN``, on the settling of the 9.17 and 12.5 kHz
sections alone, which stay open on ``signoff/pending`` (Open items, below).

.. include:: datasheet_rows.rst

The table is written by ``make datasheet`` (``python -m haclin.datasheet``) from the values of
that run. Every row of the specification is met at every corner it names, but for the settling
of two sections at the two slow corners, and the stretch stopband of 40 dB too. The stretch
noise of 150 uV is missed (279.33 uV at tt, 286.28 uV at ss_hot). Every leaf cell is drawn and
simulated extracted in every bench that holds it; the OTA, drawn inside the sections and sum_sh,
is a schematic in the benches of the OTA alone. The response rows come from the real-number
model, whose capacitors, OTA gain, settling and section timing are simulated at the same corner
and mismatch sample with the drawn cells extracted. Every drawn cell passes DRC and LVS with no
errors in the same run.

=====================================  ================================================================
Figure                                 Value
=====================================  ================================================================
supply power                           1.3455 mW at tt, 1.8 V, 27 C (transistors)
output offset, untrimmed               -12.268 mV at tt, -9.006 mV at ss_hot, -6.939 mV at ss_cold and
                                       -19.127 mV at ff_cold, without mismatch. With the mismatch seeds
                                       1 to 4 at tt it read -2.73 to -13.96 mV, mostly the sum_sh
                                       OTA's input offset times 6.58 (``make filter-mismatch`` on
                                       575c7ef, before the cells were drawn; design notes).
output noise, 6.67 to 13.33 kHz        279.33 uV rms at tt and 286.28 uV rms at ss_hot, an estimate
                                       from ``.noise`` and kT/C with the OTA's schematic.
gain at 10 kHz                         -0.764 to -0.973 dB over the corners (transistors), and the
                                       model within 0.004 to 0.026 dB of it
group delay                            263.34 to 335.20 us over 7.5 to 12.5 kHz, worst of 8 samples
                                       at each corner (model)
start-up                               bias reference, drawn and extracted, started in 4.1 to 6.5 us
                                       from a discharged state. The whole filter was within 1 mV of its final offset
                                       1.003 ms after a 10 us supply ramp at tt and 1.008 ms at
                                       ss_cold (``make bringup``, with one section drawn; design
                                       notes).
=====================================  ================================================================

The transient below is the ``filter`` bench at tt in the same run: a 200 mV peak tone at 10 kHz
from the model's steady state, held vout on transistors against the model from the same
presets. The transistor trace carries the -12 mV offset, which the model leaves out. The noise
spectrum is the model's noise run at tt in the same run, with the state-space kT/C density of
the netlists' units beside it.

.. image:: plots/transient_tt.png

.. image:: plots/noise_spectrum.png

Model agreement across the band
-------------------------------

The real-number model (``model/haclin.sv``) takes its capacitors, OTA gain, settling and section
timing from block runs at the same corner with the drawn cells extracted. Against the whole filter
on transistors at tt, with a 200 mV tone at each frequency and both fitted on the held samples in
the same way (``make tone-sweep``, on the tree of ae17cc5):

=========  ============  ============  ===============  ================
Tone       Transistors   Model         Model less       Model less
(kHz)      (dB)          (dB)          transistors      transistors
                                       (dB)             (deg)
=========  ============  ============  ===============  ================
7.5        -0.9714       -0.9439       0.0275           0.036
8.75       -0.0685       -0.0510       0.0176           0.105
10         -0.8742       -0.8651       0.0091           0.072
11.25      -0.2271       -0.2109       0.0162           0.075
12.5       -0.8974       -0.8878       0.0096           0.142
=========  ============  ============  ===============  ================

At 10 kHz the model stood within 0.004 to 0.023 dB of the transistors at every corner in the run
named under Results, against our own 0.05 dB row (``model_agreement_close``).

Supply and vcm rejection
------------------------

Gain from a 20 mV tone to vout, read against the vcm source, for the whole filter on transistors at
tt with the signal-path cells extracted and vin still (``make rejection``, on the tree of ae17cc5).
For vcm, vin follows the vcm source, as it does when the stage before the filter shares the chip's
reference.

=========  ==========  ==========  ==========
Tone on    1 kHz (dB)  9 kHz (dB)  50 kHz (dB)
=========  ==========  ==========  ==========
vdd        -35.9       -27.9       -24.9
vcm        -42.3       -10.4       -16.6
=========  ==========  ==========  ==========

Both fall short of our own 40 dB target in band, so the supply and the reference must be kept
quiet in the passband. Supply noise reaches the output through the phase lines, whose high level
is vdd, and vcm reaches it mostly through the OTAs (design notes).

Power-down
----------

Setting pd high stops the clock at phase_gen's input with every switch open, turns off every bias
current in bias_ref and so every OTA, and holds vout at vcm through a switch. The integrator
states float. When pd falls, bias_ref starts as it does at power-up, and phase_gen releases the
phases on the first rising clk edge, so the first phase is a whole phi1 and no phases overlap.
clk must keep running for the release. The filter then settles from where its states drifted.

=====================================  ================================================================
Figure                                 Value
=====================================  ================================================================
supply current in power-down           0.103, 0.115, 0.073 and 0.114 uA at tt, ss_hot, ss_cold and ff_cold, clk running
                                       (row ``pd_current``, 1 uA, the CI run on df94c74).
                                       Where leakage is highest, at ff, 1.98 V and 85 C, it is 5.90 uA
                                       (``make power-down-records`` on the tree of 0d0e0b8).
vout in power-down                     within 0.002 mV of vcm 10 us after pd rises, from 146 to 163 mV away
                                       (row ``pd_vout``, 10 mV, the CI run on df94c74)
bias wake-up after pd falls            4.97, 5.55, 7.17 and 4.50 us at tt, ss_hot, ss_cold and ff_cold, bias
                                       lines and current within 1% (row ``pd_bias_wake``, 50 us,
                                       the CI run on df94c74)
least gap after pd falls anywhere      7.18 ns at ff_cold and 17.15 ns at ss_hot, 30 release instants
                                       (row ``pd_gap_min``, 5 ns, ``signoff/haclin_phase_gen.toml`` in
                                       the CI run on df94c74)
recovery of the whole filter           within 1 mV of its final offset 1574 us (tt) and 1578 us
                                       (ss_cold) after pd falls, from the states where a long
                                       power-down leaves them, and 991 and 1002 us from states at
                                       vss (``make power-down-records`` on the tree of 0d0e0b8)
cost in operation                      against the CI run on 228cc7d, before power-down, the 10 kHz
                                       gain at tt -0.8717 against -0.874 dB (0.0023 dB) and the power
                                       1.3455 against 1.3425 mW (3.0 uW), in the CI run on df94c74
=====================================  ================================================================

Clock range
-----------

Every frequency and delay of the response scales with the clock. The rows of the specification,
scaled by fclk/545 kHz, hold from 272 kHz to 1.09 MHz.

========  ==============================================================  ==========================
End       Bound                                                           Figure
========  ==============================================================  ==========================
1.09 MHz  settling of the 9.17 kHz section within the shorter phase at    slack 17.47 ns
          ss_cold, the tightest of the six
272 kHz   leakage droop of the held nodes over a period at ss_hot         gain change 0.00001 dB
========  ==============================================================  ==========================

Both figures are our own CI rows (``clock_high_settle_slack_9k17`` at least 0 ns and
``clock_low_droop_gain`` at most 0.05 dB) in the CI run on df94c74. The range stops near
1.133 MHz, where the 9.17 kHz section's slack reaches zero (5.18 ns at 1.12 MHz, -2.67 ns at
1.14 MHz). At the low end the droop costs offset, 0.23 mV at ss_hot and 0.30 mV at ff, 1.98 V and
85 C, and no gain. The model meets every response row at both ends, and the whole filter on
transistors at 272 kHz and ss_hot, with its tone scaled to 4.99 kHz, has a gain of -0.7997 dB with
the model within 0.0038 dB of it (``make clock-range`` on the tree of 66e7bd8; design notes, Clock
range).

Area
----

Each cell's area is the bounding box of its top cell, as the same run measured it:

=============  ==========  ===========================================================
Cell           Area (um2)  Contents
=============  ==========  ===========================================================
biquad_6k67    71,997      two OTAs, 12 switches, a common-centroid array of the
biquad_7k50    80,929      section's units with a ring of dummies, and its two MIM
biquad_9k17    87,585      loads on out and v2 (1 to 4 pF each, from the section's
biquad_10k83   87,585      netlist)
biquad_12k50   87,650
biquad_13k33   85,312
sum_sh         82,923      two OTAs in parallel, 26 switches and a dummy switch on vg,
                           one common-centroid array of Cf, Cd and the six Cs with
                           dummies
=============  ==========  ===========================================================

The seven signal-path cells come to 583,981 um2, phase_gen to 11,172 um2 and bias_ref to
5,758 um2 (``signoff/haclin_phase_gen.toml`` and ``signoff/haclin_bias_ref.toml`` in the CI run
on df94c74), so the whole filter is about 0.60 mm2 before top-level wiring.

.. image:: plots/cells.png

Open items
----------

Two rows of the specification are open, both on ``signoff/pending`` after three recorded
attempts: the OTA settling of the 9.17 kHz section (419.4 ns at ss_cold and 415.0 ns at ss_hot)
and of the 12.5 kHz section (412.3 ns at ss_cold and 407.5 ns at ss_hot), against 400 ns, in the
CI run on df94c74. In phi2 each of these negative sections holds its output against sum_sh's
virtual ground through its Cs, and follows that node's recovery. A third sum_sh OTA brings both
under 400 ns but the power at tt to 1.434 mW, over the 1.4 mW row.

Items of our own on the list: the capacitor units miss the rounding targets of the plan (pole
angle 0.051%, radius 6.8e-5 and residue 0.72% against 0.02%, 3e-5 and 0.3%), although the least
delay in the model is met over every corner and sample. The in-band rejection of vdd (27.8 dB)
and of vcm (10.4 dB) misses our own 40 dB target (``make rejection`` at tt on the tree of
87da09a, every cell drawn). The whole filter's recovery from a long power-down
misses its 1.5 ms aim by 5%.
