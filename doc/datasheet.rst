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

.. image:: plots/response_mismatch.png

.. image:: plots/response_wide.png

.. image:: plots/corrector_weight.png

Results
-------

.. include:: datasheet_rows.rst

RESULTS_PROSE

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

OPEN_PROSE
