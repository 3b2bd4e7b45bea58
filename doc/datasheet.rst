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
clk      input      545 kHz clock, 50% duty, vdd levels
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
                             clk high. phase_gen makes the non-overlapping phases inside.
analog ground                vcm = vdd/2 from the chip's reference. The benches feed it through
                             100 ohm with 100 pF of decoupling, and the switched capacitors
                             draw charge from it every phase, so it must be decoupled as well.
input source                 the benches drive vin through 1 kohm. The input sees c_in of every
                             section (11 units of 100 fF) switched each period.
full scale                   0.5 Vpp for a sine and 0.4 Vpp for any other waveform, about vcm
output load                  5 pF. vout is driven by the sum_sh OTA, so a resistive load is not
                             allowed.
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

The figures come from ``.ci/run`` in a fresh clone of commit 2aa9a03 (exit 0, 29.6 minutes),
which ended ``SIGNOFF PASS`` on both configurations.

.. include:: datasheet_rows.rst

The table is written by ``make datasheet`` (``python -m haclin.datasheet``) from the values of
that run. Every row of the specification is met at every corner it names, and the stretch
stopband of 40 dB too. The stretch noise of 150 uV is missed (273.0 uV at tt, 280.3 uV at
ss_hot). The response rows come from the real-number model, whose capacitors, OTA gain, settling
and section timing are simulated at the same corner and mismatch sample with the drawn section
extracted. The drawn section passes DRC and LVS with no errors in the same run
(``signoff/haclin_biquad.toml``).

=====================================  ================================================================
Figure                                 Value
=====================================  ================================================================
supply power                           1.209 mW at tt, 1.8 V, 27 C (transistors)
output offset, untrimmed               -12.055 mV at tt, -8.74 mV at ss_hot, -6.59 mV at ss_cold and
                                       -21.99 mV at ff_cold, without mismatch. With the mismatch seeds
                                       1 to 4 at tt it read -2.73 to -13.96 mV, mostly the sum_sh
                                       OTA's input offset times 6.58 (``make filter-mismatch``,
                                       design notes).
output noise, 6.67 to 13.33 kHz        273.0 uV rms at tt and 280.3 uV rms at ss_hot, an estimate
                                       from ``.noise`` and kT/C on the schematic. The model with every
                                       source on reads 269.5 uV at tt.
gain at 10 kHz                         -0.388 to -0.459 dB over the corners (transistors), and the
                                       model within 0.17 to 0.24 dB of it
group delay                            263.36 to 335.33 us over 7.5 to 12.5 kHz, worst of 8 samples
                                       at each corner (model)
start-up                               bias reference started in 3.9 to 6.3 us from a discharged
                                       state; the whole filter within 1 mV of its final offset
                                       1.003 ms after a 10 us supply ramp at tt and 1.008 ms at
                                       ss_cold (``make bringup``, design notes)
=====================================  ================================================================

The transient below is the ``filter`` bench at tt in the same run: a 200 mV peak tone at 10 kHz
from the model's steady state, held vout on transistors against the model from the same
presets. The transistor trace carries the -12 mV offset, which the model leaves out. The noise
spectrum is the model's noise run at tt in the same run, with the state-space kT/C density of
the netlists' units beside it.

.. image:: plots/transient_tt.png

.. image:: plots/noise_spectrum.png

Area
----

The drawn 7.5 kHz section (``layout/biquad.py``) is 266.2 by 300.5 um, 79,998 um2, with its two
OTAs, its switches, its common-centroid array of 194 units with dummies and its two MIM loads.
It holds the most capacitor units of the six sections, and the other sections differ in their
MIM loads by at most 1,300 um2, so we estimate each undrawn section at the same area. sum_sh
has one OTA and 145 units, which we estimate at 50,000 um2, and phase_gen and bias_ref at
5,000 um2 together. The whole filter is then about 0.54 mm2 before top-level wiring. Only the
7.5 kHz section is drawn, so every other figure here is an estimate.

.. image:: plots/layout.png

Open items
----------

Nothing of the specification is open. The release is held back by one item of our own on
``signoff/pending``: the capacitor units miss the rounding targets of the plan (pole angle 0.051%,
radius 6.8e-5 and residue 0.72% against 0.02%, 3e-5 and 0.3%). The rows they serve are met, with
a least delay of 263.36 us in the model over every corner and sample, but the error budget with
every part taken against us gives 259.74 us, so the targets stay listed. ``signoff run
--release`` was therefore not run.
