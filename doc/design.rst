Haclin design notes
===================

Haclin sums six switched-capacitor bandpass sections into a damped-integrator sample-and-hold. The
poles sit on the circle r = exp(-5236/545000) = 0.990439 at the angles of the table, and the
residues alternate in sign with the two correctors at weight rho. This follows the z-plane Lerner
synthesis of C. A. Lish, "A z Plane Lerner Switched-Capacitor Filter" (sections Synthesis and
Implementation).

============  ===========  ===========  ====  ======
Section       Centre       Angle        Sign  Weight
============  ===========  ===========  ====  ======
``6k67``      6.667 kHz    4.404 deg    \-    rho
``7k50``      7.500 kHz    4.954 deg    \+    1
``9k17``      9.167 kHz    6.055 deg    \-    1
``10k83``     10.833 kHz   7.156 deg    \+    1
``12k50``     12.500 kHz   8.257 deg    \-    1
``13k33``     13.333 kHz   8.807 deg    \+    rho
============  ===========  ===========  ====  ======

Clocking
--------

The clock runs at 545 kHz (T = 1.835 us). Each period is phi1 (clk high) followed by phi2.
``phase_gen`` makes non-overlapping phi1 and phi2, delayed copies phi1d and phi2d that fall a few
nanoseconds later, and the complements of all four. Switches on the virtual-ground or vcm side of
a capacitor use the early phase and open first, so the charge they inject does not depend on the
signal (bottom-plate sampling). Switches at swinging nodes are transmission gates of
nfet_01v8_lvt and pfet_01v8_lvt on the delayed phases. Switches at nodes that stay near vcm are
nfet_01v8_lvt with L of 0.5 um.

Biquad
------

Every section is the same Fleischer-Laker cell (``biquad_core``) with its own capacitor arrays.
Both integrators take charge in phi1 and hold in phi2, and OTA1's output ``v1`` is the section
output. Voltages below are relative to vcm and x_n is the input sampled when phi2 falls at the
start of period n.

==========  ==================================================  =====================================
Capacitor   Switching                                           Effect
==========  ==================================================  =====================================
c_int1      v1 to vg1                                           integrator 1
c_int2      v2 to vg2                                           integrator 2
c_in        phi2: vin and vcm, phi1: vcm and vg1                v1 += k_in x_n
c_couple    phi2: v1 and vcm, phi1: vcm and vg2                 v2 += k_c v1[n-1]
c_freq      phi1: v2 and vg1, phi2: both plates at vcm          v1 -= k_f v2[n]
c_damp      v2 to vg1, not switched (E-type damping)            v1 -= k_d (v2[n] - v2[n-1])
==========  ==================================================  =====================================

with k_in = c_in/c_int1, k_f = c_freq/c_int1, k_d = c_damp/c_int1 and k_c = c_couple/c_int2. So

.. math::

   \frac{V_1}{X} = \frac{k_{in}(1 - z^{-1})}{1 - (2 - k_c(k_f + k_d))z^{-1} + (1 - k_c k_d)z^{-2}},
   \qquad r^2 = 1 - k_c k_d, \qquad 2r\cos\theta = 2 - k_c(k_f + k_d).

The radius is set by the product k_c k_d rather than by one small damping capacitor. With
integrators of 50 to 80 units this is what lets integer units hold the radius to 3e-5, since a
lone damping capacitor would have to be about 1.3 units.

During phi1 OTA2 settles on the charge of c_couple, and OTA1 follows it through c_freq and
c_damp, so OTA1 settles last. Both outputs are held through phi2.

Summing sample-and-hold
-----------------------

``sum_sh`` is an integrator with Cf whose previous output is removed by Cd, as in the reference
paper. Cd's top plate is toggled between vout (phi1) and the virtual ground (phi2) and its bottom
plate stays at vcm, so

.. math::

   v_{out}[n] = \left(1 - \frac{C_d}{C_f}\right) v_{out}[n-1] + \sum_k s_k \frac{C_{s,k}}{C_f} v_{1,k}[n].

Cd is one unit below Cf, so the leftover pole was to sit near 0.04. The toggled plate's wiring
carries charge as Cd does, though, and the drawn sum_sh puts 146 fF on cd_top at tt (2.050 pF
switched against 1.904 pF of Cd), which moves that pole to about -0.02 and the 10 kHz gain down by
about 0.46 dB. The model reads Cd with that wiring (``cap_sum_cd_switched`` of the ``sections``
deck), so it follows. Cd's count is still the one that the unit search chose for the schematic. A positive section's Cs is charged to v1 at the end of phi1
and dumped in phi2, and a negative section's Cs is connected between v1 and the virtual ground in
phi2. Both therefore reach vout in the same phi2, and vout is valid at its end and held through
the next phi1. Each section has its own summing capacitor, so that each residue can be rounded on
its own.

sum_sh's amplifier is two of the biquads' OTAs in parallel, 80 uA in all. In phi2 its virtual
ground carries Cf, Cd and all six Cs, a feedback factor near 0.14, into the 5 pF load, and a
negative section's output is tied to that virtual ground through its Cs for the whole phase.
With one OTA the loop's unity-gain frequency in phi2 was 0.89 MHz at ss_cold, and the negative
sections' outputs followed its slow recovery (Settling, below).

The delay that the specification holds is the one from the continuous input to the held output.
The input is sampled at the start of period n, vout steps during phi2 of the same period and holds
for a period, so the stair is centred one clock period (1.835 us) after the sample. The design
script adds that latency to the delay of the sampled sum and centres rho on the result.

OTA and bias
------------

All 14 amplifiers are the same single-ended folded cascode (``ota``), two in each section and two
in parallel in sum_sh. The nfet_01v8_lvt input pair (68/1 um) runs at gm/ID 22 for about 390 uS at tt, long enough to keep its flicker noise
small. The pfet folding sources (136/1.5 um) run at gm/ID 15, so their noise refers to the input
at a fraction of the pair's, and they carry less than the tail. They are wide so that they stay
saturated on the 0.16 V that the top of the swing leaves them at ff, 1.62 V and 85 C, where the
first 68 um devices gave the OTA only 64.1 dB of gain. The pmos cascodes (96/1.2 um) are long
and wide for the same corner, where the 72/1 um ones lost 0.6 dB once the schematic drew their
8 fingers. Two small lvt diodes from vdd hold the
folding nodes up during a large step, so that the whole source current slews the output. The
wide-swing nmos mirror is lvt too, for its lower flicker. Each OTA takes about 48 uA at tt.

``bias_ref`` is a beta multiplier (K = 4, res_high_po) whose 5.4 uA branch current gives vbn, with
resistor drops above and below two diodes for the cascode gates vcn and vcp, and a diode for vbp.
The branch current was raised from 5 uA by 8% to give the OTAs settling margin in the slowest
section (below). A pull-up of four long pfets in series senses vbn and kicks the core while it is
low, and it draws under 0.6 uA at every corner.

The OTA works in four feedback configurations, and ``ota_loop`` breaks all 26 loops of the
filter (both OTAs of every section in static phi1 and static phi2, and sum_sh in both phases) in
copies of the real netlists, by double injection at the OTA's input gate. In phi2 each OTA holds
with little or nothing on its virtual ground. OTA2 then sees only c_damp on its output, so every
biquad has a MIM load on v2. OTA1 of a negative section carries neither c_couple nor its summing
capacitor in phi1, which left it at 45 deg at ss_cold, and OTA1 of a positive section carries
only c_couple in phi2, so every section also has a MIM load on its output. Both loads are larger
in the main sections than the phase margin needs, for noise (Noise estimate, below). With them
the worst loop of the schematics reads 65.6 deg at ff_cold (``signoff sim signoff/haclin.toml
ota_loop --corner ff_cold --schematic`` on the tree of 20cd015, OTA2 of the 6.67 kHz section in
phi2).

Settling
~~~~~~~~

``settle`` clocks one section with phase_gen and counts from the rising phi1 edge to the last
time that each OTA's output leaves 0.05% of its own transfer in that phase. The run opens in
phi2 with both states at the low end of the swing (vcm - 0.45 V) and vin at the top of the
full-scale sine, so that phi1 brings the largest transfers that operation can, through the real
switches and phases: c_couple into vg2, and c_in, c_freq and c_damp into vg1 while OTA2 moves.
The section's summing capacitor and sum_sh are its load. In the 7.5 kHz deck the same run is
repeated at reltol 1e-7, which checks the integration of the OTA and switches that every section
shares (the other five decks left it out from the CI run of this change, to save 35 of each
run's 95 s at tt), and every deck runs once more with phi1 and the following phi2 held a whole period longer, which gives what is
left of each transfer at the normal end of its phase (``residue_*_ppm``).

We first pushed a charge for a 0.4 V step into each virtual ground within 5 ns of the phi1 edge.
That kicked vg1 up by 1.4 V, out of the input pair's range, which no transfer does, so the bench
uses the largest real transfers instead (about 65 mV on OTA1 and 32 mV on OTA2 in the 7.5 kHz
section).

Every section was run this way at ss_cold and ss_hot, outside CI, on 20cd015, each with its
input on its own sum_sh input and with the estimated wiring of an undrawn section (for the 7.5
kHz section, the Cw lines that its schematic leaves to extraction were put back for this run):

==========  =====================  =====================
Section     ss_cold OTA1 / OTA2    ss_hot OTA1 / OTA2
==========  =====================  =====================
6k67        160 / 226 ns           212 / 210 ns
7k50        348 / 348 ns           347 / 335 ns
9k17        305 / 335 ns           327 / 330 ns
10k83       337 / 331 ns           335 / 314 ns
12k50       277 / 327 ns           318 / 318 ns
13k33       319 / 340 ns           320 / 323 ns
==========  =====================  =====================

The loads that the noise asks for make the 7.5 kHz section the slowest, so it stays the drawn
one. An earlier comparison (deck of 359afa9, first bias, lighter loads) had found the 13.3 kHz
section slowest at 347 ns, with the 7.5 kHz one run without its wiring.

With every section drawn, each has its own deck (``benches/settle_SECTION.sp``, written by
``benches/settle_decks.py`` from one template), and each section's output drives the drawn sum_sh
through the 40 fF wire estimate. The decks also judge OTA1 in the following phi2, up to that
phase's end, because c_couple samples out then. In that phi2, OTA1's output is judged against
0.05% of out - vcm at the end of the phase. In a negative section that phase is where sum_sh
takes the section: its Cs ties the section's output to sum_sh's virtual ground, and the output
follows that node's recovery at about Cs over (gm times feedback factor of OTA1, times sum_sh's
time constant), 7% with one OTA in sum_sh. The row is judged on the largest transfer alone.
The figures below are the row's (the slowest of OTA1 in phi1, OTA2 in phi1 and OTA1 in phi2),
extracted and merged, from the release sign-off of ``signoff/haclin_biquad.toml`` on fd8a1ae:

==========  ========  ========  ========  ========  ==========================
Section     tt        ss_hot    ss_cold   ff_cold   Slowest at ss_cold
==========  ========  ========  ========  ========  ==========================
6k67        275.2     333.4     339.5     220.0     OTA1 in phi2
7k50        276.7     367.2     380.7     205.2     OTA2
9k17        335.4     409.0     415.2     266.3     OTA1 in phi2
10k83       269.7     359.0     356.9     195.5     OTA2
12k50       330.0     401.6     408.5     262.7     OTA1 in phi2
13k33       268.3     357.2     374.6     195.8     OTA2
==========  ========  ========  ========  ========  ==========================

All in ns, against the 400 ns row and our 360 ns target. The 9.17 and 12.5 kHz sections miss the
row at both ss corners and stay on the pending list. A third OTA in sum_sh met it (384 and 378 ns
at ss_cold, before the wider cascodes) but took the power at tt to 1.434 mW (doc/failures.rst),
and with two the power is 1.342 mW. The 360 ns target is missed at ss_cold by the 7.5, 9.17, 12.5
and 13.3 kHz sections and at ss_hot by the 7.5, 9.17 and 12.5 kHz ones. Before sum_sh was drawn
the 7.5 kHz section read 380.8 ns at ss_cold. Two OTAs in sum_sh share the bias lines of the
settling deck with it, which added 6 ns to its OTA2, and the wider OTA cascodes took that back.

Writing the fingers into the schematics (finding 24 of the review) brought the schematic's
settling closer to the extracted one. On the 7.5 kHz section at ss_cold, before sum_sh was drawn
(``settle --schematic`` on b803074 and c83a24f, and the extracted runs of the same commits):

==================  ==========  =========
Netlist             Without nf  With nf
==================  ==========  =========
schematic           337.95      348.74
extracted           380.8       380.93
==================  ==========  =========

sum_sh's pair of OTAs leaves about 0.1% of its phi2 transfer (``settle_residue_sum``, at most
1034 ppm at ss_hot in the release sign-off of ``signoff/haclin_sum_sh.toml`` on fd8a1ae). That error acts as
a pole near the origin in the held output, and the state-space model moves the group delay by
0.02 us for 1% and 0.06 us for 3%, so our own row allows 2%. ``sum_loop`` reads the loop's phase
margin at 67.3 deg at ss_cold, its worst corner, in the same run.

Switches and clocks
-------------------

``switches.spice`` holds ``sw_n`` (nfet_01v8_lvt, L = 0.5 um) for plates returned to vcm and virtual
grounds, and ``sw_tg`` (nfet_01v8_lvt with pfet_01v8_lvt, L = 0.35 um) for swinging nodes. Widths
of 2, 6 and 16 um (``sw_n``) and 1, 2.5 and 6 um (``sw_tg`` nfet, with the pfet twice as wide) serve
the 0.2, 1 and 3 pF capacitors, so that the two switches a capacitor charges through stay under
1/80 of a phase at ss_cold. ``python -m haclin.switch_sizing`` estimates the same widths from the
gm/ID tables. sum_sh carries a half-size dummy on its virtual ground, driven by phi2b, to take
back the channel charge of its seven phi2 switches.

``phase_gen`` crosses two NAND gates, each of which waits for the other side's delayed phase to
fall. Long-channel delay lines set the non-overlap gap (7.7 to 17.3 ns over the corners) and the
lag of the delayed phases (5.8 to 13.6 ns), and tapered drivers give edges of about 1.5 ns into
the clock lines.

Capacitor units
---------------

Every ratioed capacitor is built from 100 fF units of cap_mim_m3_1 (6.92 um square), each its own
instance so that it takes its own mismatch draw. ``cap_units.spice`` holds binary arrays from
``cu1`` to ``cu64``, and each unit carries an estimated 2 fF from its met3 bottom plate and 0.2 fF
from its top-plate strap. Bottom plates face the driven side (OTA outputs, inputs and vcm) and top
plates face the virtual grounds. The unit counts come from ``python -m haclin.units`` and are
typed into the section files, and a test reads them back from the netlists.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the ``noise`` bench estimates the output noise from two
parts, both taken 6.67 to 13.33 kHz at the held vout:

- kT/C: every switched capacitor leaves kT/C on its charge in each of its two phases. The
  state-space model carries each of these as a white sequence to vout.
- OTAs: ``.noise`` gives the noise on each OTA's virtual ground in its transfer phase (feedback
  capacitor, the capacitors to vcm and the load of that phase). What lies above half the clock
  folds into the band, and the in-band part (mostly flicker) is taken as it is. A capacitor that
  leaves a virtual ground at the end of its phase keeps that error as charge, so OTA1's error
  enters like a sample on c_in and c_freq, OTA2's on c_couple, and the sum_sh OTA's on every Cs
  and on Cd.
- Sampled OTA outputs: a capacitor whose plate sits on an OTA output when its phase ends keeps
  that output's error too. In phi2 c_couple (and a negative section's Cs) samples v1 from the
  holding OTA1, which ``.noise`` gives at OTA1's output in that phase, section by section. At
  the end of phi1 a positive section's Cs samples v1 and c_freq samples v2, and these errors are
  OTA1's and OTA2's virtual-ground errors of the same instant, times 1 + c_damp/c_int1 and 1. The
  held vout carries the sum_sh OTA's error of the end of phi2, and Cd samples vout from the
  holding sum_sh OTA in phi1. Errors of one instant are added in amplitude and the rest in power.

Each OTA is set up section by section in the configuration of its phase, with the section's own
unit arrays for its feedback capacitor, the capacitors on its virtual ground and the capacitors
it drives, and with the fixed loads that the section's netlist puts on those nodes (estimated
wiring and the MIM loads). The arrays follow the corner's MIM value, and the deck measures the
corner's unit on a 64-unit array for the kT/C part (99.97 fF at tt, 114.48 fF at ss_hot).

The MIM loads on the outputs and on v2 are sized for this noise as well as for phase margin. A
larger load narrows the band of the OTA noise that c_couple, c_freq and the summing capacitors
sample, at the cost of settling time. The main sections (7.5 to 12.5 kHz) carry the larger loads
because their weight makes their noise count, and the correctors keep what the phase margin
needs.

========  ===========  =======  ===================
Section   Output load  v2 load  Settling at ss_cold
========  ===========  =======  ===================
6k67      2 pF         2 pF     226 ns
7k50      1.5 pF       3 pF     348 ns
9k17      3 pF         4 pF     335 ns
10k83     3 pF         4 pF     337 ns
12k50     3 pF         3 pF     327 ns
13k33     1 pF         2 pF     340 ns
========  ===========  =======  ===================

The settling figure is the later OTA's, from the table under Settling.

On 20cd015 (``signoff sim signoff/haclin.toml noise --corner C --schematic``):

==========================  =========  =========
Figure                      tt         ss_hot
==========================  =========  =========
kT/C                        200.5 uV   204.7 uV
OTAs on virtual grounds     122.0 uV   126.5 uV
sampled OTA outputs         125.0 uV   129.0 uV
(through v1)                92.3 uV    95.0 uV
(through v2 and c_freq)     83.6 uV    86.5 uV
(from sum_sh)               10.9 uV    11.5 uV
all OTA terms               185.2 uV   191.6 uV
total (``noise_uv``)        273.0 uV   280.3 uV
==========================  =========  =========

The bias and vcm sources are not part of the estimate.

Capacitors in place
-------------------

The ``sections`` bench measures every ratioed capacitor of the six sections and of sum_sh in its
own subcircuit, under the run's mismatch draw, and feeds the values to the state-space model. Each
capacitor is the cross capacitance between its two plate nets. A DC source holds every plate net
of every section and of sum_sh at vcm, all switches are open and the OTAs are biased by
``bias_ref``. In each of eight ``.ac`` runs at 100 kHz one plate of each instance is given 1 V of
AC, and the current into the source of the other plate gives C = Im(I)/(2 pi f). The instances
share only nets that are held, so they are measured together. Where an OTA sits across a
capacitor (c_int1, c_int2, cf) we drive its output and read its inverting input, because the OTA's
gm would otherwise add a transadmittance of its own. Wiring between the two plate nets counts, so
on the drawn section the extracted coupling is part of the figure. The OTA's DC gain is measured
in the same deck, in unity feedback through a 1 MH inductor with its output at vcm.

The unit count read back is each capacitance over the corner's unit, rounded. The kit's cap
corners move every MIM by about 14% (114.48 fF a unit at ss_hot and ss_cold, 86.60 fF at ff_cold),
so the unit is the median over all 44 capacitors of value over netlist count, and the unit itself
is held to 99 to 101 fF at tt. The response is then taken from the measured capacitances and the
measured gain (same gain for all 14 OTAs, sum_sh's two in parallel acting as one amplifier, no
settling error).

The figures below are the bench's, and the model of the next stage takes its parameters from
them:

==========================  ===============================================================
Figure                      Meaning
==========================  ===============================================================
``cap_NAME_CAP_ff``         each capacitor in fF (``cap_7k50_c_int1_ff``, ``cap_sum_cs_7k50_ff``)
``unit_ff``                 the corner's unit capacitance
``unit_errors``             capacitors whose read-back count differs from the netlist
``ota_gain_db``             OTA DC gain, output at vcm
``radius_NAME``             pole radius of section NAME (``6k67`` to ``13k33``)
``angle_NAME_deg``          pole angle
``residue_NAME``            the section's first sample at vout, signed (sign k_in Cs/Cf)
``zero_NAME``               the section's zero, 1 with ideal OTAs
``hold_pole``               pole of sum_sh, 1 - Cd/Cf with ideal OTAs
``gain_10k_db``             10 kHz gain of the model
``ripple_db``               ripple 7.5 to 12.5 kHz
``delay_min_us``            least group delay 7.5 to 12.5 kHz, vin to the held vout
``delay_max_us``            greatest group delay over the same band
``stopband_db``             stopband below the 10 kHz gain (under 3.33 kHz, 26.7 to 272.5 kHz)
==========================  ===============================================================

So vout(z) = z^-1 / (1 - hold z^-1) times the sum over the sections of
residue (1 - zero z^-1) / ((1 - p z^-1)(1 - p* z^-1)), with p = radius exp(j angle), and this
is exactly the state-space model (``tests/test_statespace.py``).

Run: ``signoff sim signoff/haclin.toml sections -j 2 --out build/signoff/sections_all`` on commit
575c7ef, 8 samples at each corner, schematic. Each row lists the least and greatest of the 8.

=========  ===========  =============  =============  ===========  ============  ===========
Corner     Ripple (dB)  Least delay    Greatest       Stopband     OTA gain      Unit errors
                        (us)           delay (us)     (dB)         (dB)
=========  ===========  =============  =============  ===========  ============  ===========
tt         1.143-1.183  263.85-264.28  334.65-335.59  49.91-50.97  76.79-81.39   0
ss_hot     1.143-1.183  263.86-264.29  334.64-335.58  49.91-50.96  76.47-80.66   0
ss_cold    1.145-1.184  263.84-264.27  334.68-335.61  49.91-50.96  77.62-83.17   0
ff_cold    1.144-1.185  263.83-264.27  334.67-335.62  49.91-50.98  77.83-82.59   0
=========  ===========  =============  =============  ===========  ============  ===========

Without mismatch at tt the bench reads a unit of 99.970 fF, an OTA gain of 79.78 dB, a ripple of
1.167 dB, a delay of 264.18 to 334.98 us, a stopband of 50.10 dB and a 10 kHz gain of -0.221 dB.
The kit's capacitor draw does not change with the process corner, so the four corners differ
only by the OTA gain, which moves the delay by less than 0.05 us. Note that a run of 8 samples
says little about the tails. A run of 40 samples at tt
(``signoff sim signoff/haclin.toml sections --corner tt --samples 40 -j 2``, same commit) gave a
least delay of 263.12 us and a greatest of 335.59 us, a ripple up to 1.202 dB and a stopband
down to 49.26 dB. Over those 40 samples each capacitor's relative spread, times the square root of
its unit count, is 0.0660% (1,760 values), against the kit's 0.0665% a unit, and the spread of the
figures matches the Python draws of the error budget:

================  =====================  =====================
Shift from        40 samples in ngspice  1000 draws in Python
nominal           (mean, sigma)          (mean, sigma)
================  =====================  =====================
ripple (dB)       -0.001, 0.019          0.000, 0.016
least delay (us)  -0.29, 0.33            -0.22, 0.38
greatest (us)     +0.01, 0.30            0.00, 0.27
stopband (dB)     +0.04, 0.46            0.00, 0.45
================  =====================  =====================

Whole filter with mismatch
--------------------------

``make filter-mismatch`` runs the ``filter`` bench at tt without mismatch and with the fixed seeds
1 to 4, then the ``filter_offsets`` bench with the same seeds, then ``python -m haclin.offsets``.
``filter_offsets`` builds the filter bench's own deck, keeps its netlist and adds at the top level
a resistor from each OTA's output to its inverting input. It first runs 20 ns of the filter's
transient with the resistors open (1e15 ohm), then shorts them (1 mohm) and takes the operating
point with the clock held low, so each OTA sits in unity feedback inside its section and its
output is vcm plus its input offset. The added elements draw no mismatch, so every device keeps
the value it has in the filter run of the same seed. The summary checks this: the supply current
at the first point agrees with the filter run to 1e-7, where two seeds differ by 1% or more.

Run: ``make filter-mismatch`` on commit 575c7ef, with the filter bench that fits raw points over
the last 0.2 ms. The two later steps of the target were then run by hand, with the same commands,
because at that commit the target stopped when the filter run exited non-zero (the model row has
no figure yet). The same filter commands run by hand on commit 749905e gave the same figures to
the last digit. The offsets run holds seeds 1 to 4 only, so the row without mismatch has no OTA
offsets.

=========  =============  ===========  ===========  ======  ============  =======================
Seed       10 kHz gain    Offset       From OTA     Rest    sum_sh OTA    Largest part
           (dB)           (mV)         offsets      (mV)    offset (mV)   (mV)
=========  =============  ===========  ===========  ======  ============  =======================
none       -0.660         -12.39
1          -0.647         -10.36       +1.70        -12.06  +0.083        OTA2 of 7k50, +0.91
2          -0.726         -4.92        +7.33        -12.25  +1.407        sum_sh OTA, +9.26
3          -0.654         -2.73        +9.93        -12.65  +1.363        sum_sh OTA, +8.96
4          -0.567         -13.96       -1.42        -12.54  -0.395        sum_sh OTA, -2.60
=========  =============  ===========  ===========  ======  ============  =======================

The OTA input offsets of the four seeds lie between -2.7 and +2.3 mV. Their share of the output
offset follows from the charge equations, because an offset holds a virtual ground off vcm in
every phase, so each capacitor switched onto it brings that much more charge:

- The sum_sh OTA's offset is multiplied by (sum of Cs + Cd)/Cd = 125/19 = 6.58, since every
  summing capacitor and Cd is switched onto its virtual ground each period. It dominates.
- In steady state c_couple brings no net charge, so v1 settles at minus the offset of OTA2. Each
  section passes that on with its own Cs/Cd (0.53 to 1.21).
- The offset of OTA1 only moves the DC level of v2 and does not reach vout.

What is left after the OTA offsets is -12.06 to -12.65 mV in the four seeds, the -12.39 mV of the
run without mismatch. That part is the charge of the switches and the clock feedthrough, and it
hardly depends on the draw. The 10 kHz gain moves by -0.07 to +0.09 dB from its value without
mismatch.

Start-up from a supply ramp
---------------------------

``make bringup`` brings the whole filter up on transistors from a 10 us supply ramp, at tt and at
ss_cold (``benches/bringup.py`` through ``benches/records.toml``, with the drawn section
extracted). Every node starts discharged (``uic``), with no operating point and no presets. The
clock runs from the start with its high level on the ramping supply, and vin and vcm follow
vdd/2. The run lasts 2 ms, and the final offset is the mean of the held vout over its last
0.2 ms. The record is the last held sample more than 1 mV from that offset. The bench fails if
the bias reference has not started, if a state ends past the swing, or if the last 0.2 ms still
drift.

==========  ==============  ==============  ============  ================  ==========
Corner      Bias lines up   vout within     Final offset  Spread of the     Power
            (us)            1 mV (us)       (mV)          last 0.2 ms (mV)  (mW)
==========  ==============  ==============  ============  ================  ==========
tt          10.05           1002.7          -12.016       0.380             1.209
ss_cold     12.62           1008.2          -6.499        0.118             0.766
==========  ==============  ==============  ============  ================  ==========

Run: ``make -j2 bringup`` on the tree of 05db3c0, 3474 s of wall time at tt and 3443 s at
ss_cold, each on one core. Every bias line is within 90% of its final value by the end of the
ramp at tt and 2.6 us after it at ss_cold, so the filter's start-up is set by the section poles.
The held vout starts about 450 mV below vcm and rings down with the pole radius (a time constant
of 0.19 ms), so it takes about 1 ms to come within 1 mV.
The final offsets are those of the filter bench without mismatch at the same corners
(-12.06 and -6.59 mV).

.. image:: plots/bringup.png

Supply and vcm rejection
------------------------

``make rejection`` puts three tones of 20 mV peak (1, 9 and 50 kHz) on vdd or on vcm, with vin
still, and runs the whole filter for 2 ms at tt with every signal-path cell drawn and extracted. In
the vcm run vin follows the vcm source through its 1 kohm, as it will when the stage before the
filter shares the chip's reference. vout is read against the vcm source, and each tone is fitted on
the held samples from 1 to 2 ms beside an offset and the filter's own modes, which take up what is
left of its start from vcm. No tone is put at 3 and 20 kHz, and the fit there gives the run's own
floor (``signoff sim benches/records.toml rejection_PATH --corner tt --samples 0`` for each path on
the tree of ae17cc5; five runs side by side, 2204 to 2381 s of ngspice each):

============================  =========  =========  =========  ==================
Tones on                      1 kHz      9 kHz      50 kHz     Floor, 3 and 20
                              (dB)       (dB)       (dB)       kHz (dB)
============================  =========  =========  =========  ==================
vdd                           -35.88     -27.92     -24.89     -85.97, -84.94
vcm, vin following            -42.29     -10.43     -16.61     -77.04, -80.99
vdd of phase_gen alone        -35.18     -30.71     -25.45     -84.87, -86.16
============================  =========  =========  =========  ==================

The figures are gains, so the rejection in band is 27.9 dB from vdd and 10.4 dB from vcm, both
short of 40 dB. A fit of the same records from 0.5 to 1.5 ms moved every figure by 0.1 dB at most.

Recorded again with every cell drawn, phase_gen and bias_ref extracted too and power-down built
(``make -j5 rejection`` on the tree of 87da09a; 2409 to 2587 s of ngspice each), the whole
filter read -35.08, -27.78 and -24.88 dB from vdd, -44.35, -10.42 and -16.52 dB from vcm with vin
following, and -34.44, -30.65 and -25.44 dB from phase_gen's supply alone, at 1, 9 and 50 kHz.
The floors at 3 and 20 kHz were -64.0 to -73.6 dB. In band the drawn cells changed the
rejection by 0.2 dB at most, so the paths below stand as they were found.

The vdd path is the clock. With the tones on phase_gen's supply alone the filter gives -30.7 dB in
band, and the rest of the cells together give -38.0 dB, taken as the difference of the two runs'
fitted phasors. The high level of every phase line is vdd, so the channel and overlap charge that
each switch leaves on a top plate or a virtual ground moves with vdd, and the sections take it as
an input. The mend in the signal path is a half-size dummy on the complementary phase beside each
switch on a virtual ground and on the top plates, as sum_sh already has on vg. It costs no power
and a few um2 a switch, and it only cancels the part of the charge that splits evenly. A phase_gen
run from a quiet rail would cut the path whole, but it would not reach 40 dB alone, since the
other cells give -38.0 dB by themselves. We did not build it with power-down. An RC filter on
phase_gen's rail must pass its 18 uA of average supply current with little drop, say 18 mV
through 1 kohm, and to take 12 dB off at 9 kHz its corner must sit near 2.2 kHz, which needs about
70 nF. A regulator for the rail would take tens of uA of its own and a loop that holds the phase
edges' current pulses. Neither mend is built.

The runs with the tones on bias_ref alone and on the sections and sum_sh alone do not cut a path.
They part the OTAs' supply from the bias lines that are referenced to it, so each reads a large
response (-6.7 and -10.9 dB in band) with a floor of -25 to -35 dB, and the two cancel in the
whole. Only the clock run and the whole are used above.

The vcm path lies mostly in the OTAs. With the sections' outputs replaced by the vcm source, sum_sh
alone gave -30.1 dB at 9 kHz and -15.3 dB at 50 kHz extracted, and -35.5 and -20.6 dB on its
schematic, so the whole filter's 50 kHz figure is sum_sh's own, and it grows with frequency. The
-10.4 dB in band comes through the sections, where an error at a virtual ground is lifted by the
poles. The 9.17 kHz section alone on its schematic, vin following vcm and a 9 kHz tone on vcm, gave
-18.1 dB at its output. With every switch made an ideal one without charge it gave -20.1 dB, with
both OTAs made an ideal gain of 3000 it gave -32.6 dB, and with both -49.7 dB. The OTA's own offset
moves by only 0.9 uV for 10 mV of common mode at DC in unity feedback, so it is the OTA's behaviour
in the clocked loop that must be found next, before a mend can be chosen. These runs were
hand-written decks of 0.25 ms (sum_sh) and 1.2 ms (the section) at tt with phase_gen and bias_ref, run
once and kept outside the repository.

Power-down
----------

pd high puts the whole filter in power-down. bias_ref clamps vbn and vcn to vss and pgate, vbp and
vcp to vdd, so the core, every OTA and the start-up carry no current. The start-up's pull-up is cut
by a series pfet and its kick node held low, because the kick device would otherwise conduct from
the clamped pgate into the clamped vbn (about 92 uA, the planted fault ``pd_startup_kick``).
phase_gen gates clk at its input with two NORs, so clkb and clkt stay low, every phase line low
and every complement high, and nothing behind the input toggles. Only the release flip-flop's
clock buffers follow clk in power-down. An nfet_01v8_lvt of 2 um at the top level holds vout at vcm while
the sum_sh OTA is off; the states float.

pd is released through that flip-flop, a master-slave pair with d = pd, set at once by pd and
clocked by the rising edge of clk. The first phase after power-down is therefore phi1 from a clk
edge, and it runs a whole half period, since phi2 has not run and phi1 need not wait for phi2d.
Without the flip-flop a release just before a clk edge would start phi2 for a few ns and then phi1
while phi2d was still high, which shorts vout to sum_sh's summing node (design review, finding 23).
The ``pd_gap`` bench releases phase_gen at 30 instants of one period, 12 spread evenly and the
rest within 1.5 ns of the rising edge in 0.25 ns steps and within 2 ns of the falling edge, each
in its own run, and takes the least gap from a delayed phase falling to the other phase rising.
On the drawn phase_gen it read 7.18 ns at ff_cold and 17.15 ns at ss_hot against the 5 ns of the
running gap (``signoff run signoff/haclin_phase_gen.toml`` on the tree of 9b0fb0f). The first
phase after the release read 915.3 to 916.8 ns, a whole half period, where a running phi1 is 886.6
to 903.9 ns in the same runs.

On leaving power-down the start-up acts as at power-up. ``bias_wake`` holds bias_ref in
power-down under the 13 OTA loads of the start-up bench, releases it at 5 us and reads the time
until the supply current and all four bias lines stay within 1% of their values from 140 to
150 us: 5.07, 5.67, 7.32 and 4.70 us at tt, ss_hot, ss_cold and ff_cold on the drawn bias_ref
(``signoff sim`` at each corner on the tree of cee3da1, before the core resistor's change to
l=12.63).

``power_down`` runs the whole filter with a full-scale 10 kHz tone from the filter bench's
presets, raises pd at 10 us and lowers it at 30 us. The supply current averaged from 20 to 30 us
with clk running read 0.104 uA at tt and 0.117 uA at ff_cold, and vout was within 1 uV of vcm
10 us after pd rose, from 162 mV away (``signoff sim`` at tt and ff_cold on the tree of cee3da1).
Where leakage is highest, at ff, 1.98 V and 85 C, the same bench read 5.90 uA (``make
power-down-records``, record ``power_down_ff_high_hot`` on the tree of 0d0e0b8). That corner lies
outside the four sign-off corners, at which our own row of 1 uA is judged.

The states float in power-down. ``pd_recovery`` starts the whole filter from the operating point
with pd high, which is where the floating states come to rest, lowers pd at 1 us with vin at vcm
and reads the time until the held vout stays within 1 mV of its offset over the last 0.2 ms of a
2 ms run. A second start holds every section state at vss instead, the rail that a long
power-down may leave it at.

===================================  ==============  ==============
Start of the states                  tt              ss_cold
===================================  ==============  ==============
leakage equilibrium (0.811 V at tt,  1574.2 us       1577.9 us
0.810 V at ss_cold, vcm 0.9 and
0.81 V)
vss                                  990.7 us        1001.7 us
final offset                         -12.3 mV        -6.9 mV
===================================  ==============  ==============

(``make -j5 power-down-records``, the four runs side by side on the tree of 0d0e0b8, 2551 to 2772 s
of ngspice each.) The recovery misses the 1.5 ms aim by 5% from the equilibrium and meets it from
the rail, and stays on ``signoff/pending``. Why the start nearer vcm takes longer than the one
from the rail has not been looked into. ngspice finds every section state at
its equilibrium 90 mV below vcm at tt and at vcm at ss_cold, not near a rail, because the floating
nodes rest where the leakage of the off switches and the off OTA outputs balance.

Clock range
-----------

Every frequency and delay of the filter scales with the clock. The benches and the model take the
clock as the parameter ``fclk`` (545 kHz unless a row gives another through ``at``), and the
filter bench scales its tone with it. The range over which the rows of the specification hold,
scaled by fclk/545 kHz, runs from 272 kHz to 1.09 MHz, the whole target.

The upper end is set by settling within the shorter phase at ss_cold on the extracted sections.
At 1.09 MHz the slack of the shorter phase over settling to 0.05% read 93.4, 54.7, 17.5, 80.2,
24.6 and 62.4 ns for the 6.67 to 13.33 kHz sections. The 9.17 kHz section is the tightest,
settling in phi2 where its output follows sum_sh's summing node. Its slack was 5.18 ns at
1.12 MHz and -2.67 ns at 1.14 MHz, so the range stops near 1.133 MHz by interpolation. The phases
at 1.09 MHz and ss_cold were 437.4 and 436.9 ns long with gaps of 16.4 ns. The own row
``clock_high_settle_slack_9k17`` keeps the 9.17 kHz section's slack at 1.09 MHz and ss_cold in
CI.

The lower end is set by leakage on the held nodes. The ``droop`` bench holds the clock in each
phase and reads the droop over a 272 kHz period: 214 uV on sum_sh's held vout and 1.5 to 2.8 uV on
the section states at ss_hot (CI run on a9a787f), 283 uV and 2.0 to 3.7 uV at ff, 1.98 V and
85 C. The leak does not follow the signal, so it costs offset (0.23 mV at ss_hot, 0.30 mV at ff,
1.98 V and 85 C) and no gain (0.00001 dB). The own row ``clock_low_droop_gain`` keeps that gain
change under 0.05 dB at 272 kHz and ss_hot in CI. At 272 kHz and ss_hot the 7.5 kHz section
settles in 375.7 ns, and what OTA2 leaves at the end of its phase is 178.8 ppm of its transfer
against our 500.

The model met every response row at both ends: ripple 1.170 and 1.168 dB, delay 264.06 to 334.88
us and stopband 50.08 dB at 1.09 MHz (tt and ss_cold), ripple 1.169 and 1.167 dB, delay 264.07
to 334.81 us and stopband 50.08 dB at 272 kHz (tt and ss_hot). The whole filter on transistors
at 272 kHz and ss_hot, with a 4.99 kHz tone, gave a gain of -0.7997 dB, the model within 0.0038
dB of it, and 1.1616 mW. All these are ``make clock-range`` on the tree of 66e7bd8; its point
past the range was then at 1.12 MHz, which still settled, so the target now runs it at 1.14 MHz,
and that run was made by hand with the target's command. The figures of the earlier records,
which ran before a9a787f while phase_gen's release flip-flop still lost the first phi2 of the
settling decks and of the model's residue runs (design failures, First phi2 lost to the release
flip-flop), are replaced: there the 7.5 kHz residue at 272 kHz read 4667 ppm from a step of OTA2
of 1.17 mV, and the model 0.1125 dB from the transistors.

Error budget
------------

``python -m haclin.budget`` splits the ripple, the least and greatest delay and the stopband into
five parts, each taken alone. The reference is the ideal response (ideal poles and residues, with
the corrector weight fitted to the netlists' residues, rho = 0.4442, and the hold pole of
Cd/Cf = 19/20). Rounding is the response of the netlists' units against it. The other parts are
taken against the netlists' units with ideal OTAs:

- mismatch: 1000 draws from seed 1 in Python, every unit drawn on its own at 0.0665%, taken as the
  mean shift plus three sigma on the worse side;
- OTA gain: the least ``sections.ota_gain_db`` of the run, for all 14 OTAs;
- settling: the fraction of each transfer left at the end of its phase, for OTA1, OTA2 and the
  sum_sh OTA (``settle.residue_ota1_ppm``, ``residue_ota2_ppm``, ``residue_sum_ppm``);
- parasitics: the drawn section's capacitances (``sections.cap_7k50_*_ff`` on the extracted
  netlist, at tt without mismatch) less its unit counts times the measured unit, added to every
  section.

Each measured input is read from the run folder given with ``--run`` (the figures that its benches
printed and the netlist of its nominal ``sections`` run), and the budget stops if one is missing. An input can instead be
given on the command line, and the budget then prints that it was given by hand. Every part is
then taken at its full size on the worse side, added up and in quadrature.

Run: ``python -m haclin.budget --run build/signoff/haclin`` on the sign-off run of the CI run
on d90fb89 (README, Results), with every input from that run. The OTA gain is 77.21 dB (ss_hot,
sample 2). The residues are the greatest of the four corners, 56 ppm for OTA1 and 126 ppm for
OTA2 (ff_cold) and 0.80% for sum_sh (ss_cold). The parasitics are those of the extracted 7.5 kHz
section at tt (c_int1 +18.7 fF, c_int2 +19.1 fF, c_in +0.56 fF, c_couple +1.21 fF, c_freq +2.21
fF, c_damp +5.63 fF), each added to the same capacitor of every section.

===========  ==========  ===============  ================  ============
Part         Ripple      Least delay      Greatest delay    Stopband
             (dB)        (us)             (us)              (dB)
===========  ==========  ===============  ================  ============
reference    1.081       263.077          334.772           47.789
rounding     +0.092      +1.003           +0.374            +2.317
mismatch     +0.049      -1.353           +0.811            -1.332
OTA gain     -0.008      +0.139           -0.217            -0.015
settling     -0.002      +0.035           +0.023            +0.000
parasitics   +0.000      +0.805           +0.642            +0.114
adverse sum  1.232       259.743          336.838           44.012
quadrature   1.185       261.206          335.893           45.115
limit        2 at most   260 at least     340 at most       36 at least
===========  ==========  ===============  ================  ============

The rounding misses the design targets of the plan (angle 0.051% against 0.02%, radius 6.8e-5
against 3e-5, residue 0.72% against 0.3%). Its own shift of the least delay is +1.0 us, in our
favour, and so is that of the parasitics (+0.8 us), but the adverse sum takes every part at its
full size on the worse side. That gives 259.74 us, 0.26 us under the limit, while the quadrature
sum gives 261.21 us. The low end is set by mismatch (1.35 us at three sigma), then by the
rounding and the parasitics counted against us. The capacitors measured in place give a least
delay of 263.34 us over the 32 mismatch samples of the same run (``sections``), which is the
figure that the model of the next stage takes. The plan's rounding targets therefore stay
restated in ``signoff/pending``.

The budget reads the drawn section's form from the netlist of the nominal ``sections`` run,
because signoff's ``values.csv`` marks every row of a models configuration as schematic.

Real-number model
-----------------

``model/haclin.sv`` is the filter written as its charge equations, one update a phase, run in
Icarus Verilog. A ``haclin_biquad`` instance per section keeps v1 and v2 as reals. At the end of
phi1 both integrators take their charge (c_couple dumps v1 into vg2, then c_in, c_freq and
c_damp reach vg1 with the new v2), and the input is sampled at the end of phi2. ``haclin_sum_sh``
keeps a short history of every section output and sums each one in the phase and period at
which it reaches the virtual ground, with the sign that the transistors give it, then
de-integrates Cd in phi2. vout changes once a period, at the end of phi2, and is held for a
period, as on transistors.

Three effects of the OTAs are in the equations:

- finite gain A: the virtual ground keeps -v/A of every output, so each charge balance carries
  the factor 1 + 1/A on the integrating capacitor and 1/A on every capacitor that reaches vg;
- incomplete settling: each transfer completes but for a fraction (``residue_ota1``,
  ``residue_ota2``, ``residue_sum``) of its step, which is left behind;
- noise: each OTA adds a white error of the sampled variance of its ``.noise`` density at its
  virtual ground and held output, and each switched capacitor adds a charge of variance
  2 kT C a transfer, all from seeded draws.

The model reads every value from a parameter file (``name value`` lines) and stops with a
``$fatal`` that names the parameter when one is missing or is not a number, when a capacitor or
the gain is not positive, or when a tap names a phase other than 1 or 2. Nothing of the circuit
is fixed in the model's code.

Parameters
~~~~~~~~~~

The ``model`` bench (``benches/model.py``) makes the parameters from four block runs of its own at
the run's corner and mismatch sample, with the netlists that signoff gives it. The drawn 7.5 kHz
section is the extracted one in all of them.

=====================  ========================================================================
Parameter              Block run
=====================  ========================================================================
capacitors, OTA gain   every capacitor of the six sections and sum_sh read in place by ``.ac``
                       with the switches open, and the OTA's DC gain, as the ``sections``
                       bench reads them (``capacitance.measure_in_place``)
residues               one clocked run of the drawn 7.5 kHz section and sum_sh from the largest
                       transfers, with phi1 held a period longer, so that what each OTA has left
                       at the normal phase end is read against where it comes to rest
tap sign, phase,       sum_sh alone, each input stepped by 0.1 V in the middle of phi1 of
delay                  period 2 in a run of its own, read at every phase end for two periods
                       (reltol 1e-3), clocked by ideal phases (10 ns gap, delayed phases 8 ns
                       later), since sum_sh's switches set the phase and sample of a tap;
                       ``sum_taps`` and ``section_taps`` keep the drawn phase_gen
noise                  ``.noise`` of each OTA in the loops of every section and sum_sh, at 10
                       points a decade, folded to the sampled density of the noise bench
=====================  ========================================================================

A tap counts as arrived at the first phase end where vout has moved from the same phase end of
the period before by half the largest such move of the run, and by a tenth of the step at least.
The run's loose tolerance lets vout wander by up to 12 mV from one phase end to the next: at
ff_cold, mismatch sample 1, of the CI run on a9a787f, a rule of a tenth of the step alone took
an 11 mV drop in phi1 for the 7.5 kHz tap, which lands in phi2 (design failures). Taking the same phase matters, because vout stands
a few mV apart in phi1 and phi2 of its own accord. The ``section_taps`` and ``sum_taps`` benches
then confirm each section's sign and timing at length with tight tolerances.

The bench runs an impulse of 10 mV for 4096 periods and reads the response from vin to the held
vout as the transform of the held samples, with the hold's latency of one period, so the
amplitude and group delay are known on any grid. The figures use the design script's grid: 2001
points from 7.5 to 12.5 kHz, and 22,000 points below 3.33 kHz and from 26.7 kHz to half the
clock. A second run of 8192 periods with every noise source on gives the output noise in the
6.67 to 13.33 kHz band (Welch, Hann segments of 2048 periods, the first segment dropped).

At tt the bench read -0.221 dB at 10 kHz, a ripple of 1.159 dB, a delay of 264.15 to 334.90 us,
a stopband of 49.90 dB and -6 dB edges at 6686.7 and 13326.5 Hz, with 269.5 uV of noise against
the noise bench's 273.0 uV (``signoff sim signoff/haclin.toml model --corner tt --samples 0`` on
the tree of bd0b11e). The residues of that run were 44.9, 99.9 and 2292 ppm, as the ``settle``
bench reads them, and the OTA gain 80.30 dB.

A nominal run costs about 48 s of one core (the decks of one tt sample run again by hand): 10 s
for the capacitors, 12 s for the residues, 9 s for the taps, 16 s for the noise densities and
under 2 s in Icarus. Most of it is the operating point that ngspice solves again, with gmin
stepping, before each of the nine ``.ac`` runs and each of the twenty ``.noise`` runs. No row
judges the model's noise and mismatch moves the OTAs' noise little, so a mismatch sample leaves
out the noise deck and the noise run, and prints that it did. A nominal and two mismatch samples
at ss_hot then took 100 s of CPU together, about 26 s for each sample (``signoff sim
signoff/haclin.toml model --corner ss_hot --samples 2`` on the tree of 4ac0fc2 with that change).

The three block runs are apart, so the bench runs them side by side, and the tap run is six runs
of one sum_sh each, also side by side. The ``sum_taps`` and ``section_taps`` benches run one path
a run in the same way. Runs started side by side run at nice 10, because in a CI run on 851b736
without it the whole filter at tt, ss_hot and ss_cold took 23 minutes instead of 8, shared among
some forty of them, and the filter at ff_cold sets the length of CI. A nominal model run at tt then took 100 s, ``section_taps`` 156 s and
``sum_taps`` 149 s, against about 11 minutes and 9 minutes for the last two in the CI run on
84f2cb3, where each held all six paths in one deck (``signoff sim signoff/haclin.toml BENCH
--corner tt --samples 0`` for the three at once, while the CI run on ae17cc5 was in its planted
faults). Their rows read the same, and their other figures moved in the fourth digit.

Checks of the model
~~~~~~~~~~~~~~~~~~~

``tests/test_model.py`` runs the model in Icarus against the state-space model of the same units.
With ideal OTAs, and with 78 dB of gain and residues of 50 ppm, 100 ppm and 0.23%, the ripple, stopband and 10 kHz
gain agree to 0.01 dB and the least and greatest delay to 0.1 us. A pure delay and a sign flip
pass through the model's own response reading, a tap a period late adds exactly one period of
delay, and every sign flipped turns the phase by 180 deg. A missing or garbled parameter
file, a parameter left out and a tap on a phase other than 1 or 2 each fail with a clear message. The kT/C
noise agrees with the state-space estimate within 15%.

The ``filter`` bench runs the model from the same presets for 190 periods and fits its 10 kHz
gain on the held samples exactly as it fits the transistors. In the release sign-off of be367e5
the two differed by 0.0091, 0.0040, 0.0234 and 0.0101 dB at tt, ss_hot, ss_cold and ff_cold.
The specification allows 0.5 dB. Our own row ``model_agreement_close`` holds the same figure to
0.05 dB at every corner, so that the model can stand in for the transistors across the band.

Only plates that swing between a driven node and a virtual ground carry signal charge. A bottom
plate toggled between vin (or a section output) and vcm dumps its wiring's charge into those
sources, and a top plate toggled between vcm and a virtual ground moves only the OTA's error
voltage. Cd's top plate is the exception, since it swings from vout to vg, so its wiring counts
as Cd (Summing sample-and-hold, above). The model therefore takes every capacitor between its
plates and Cd as ``cap_sum_cd_switched``, all read in place on the extracted cells.

``make tone-sweep`` runs the filter bench's deck at five tones across the passband, each from its
own presets, with the model beside it from the same block runs (``signoff sim benches/records.toml
tone_sweep --corner tt --samples 0`` on the tree of ae17cc5, all seven cells drawn and extracted):

======  ===========  ===========  ===========  ===========  ==========  ==========
Tone    Gain         Phase        Model        Model        Gain        Phase
(kHz)   (dB)         (deg)        gain (dB)    phase        apart (dB)  apart
                                               (deg)                    (deg)
======  ===========  ===========  ===========  ===========  ==========  ==========
7.5     -0.9714      -0.110       -0.9439      -0.074       0.0275      0.036
8.75    -0.0685      -129.564     -0.0510      -129.458     0.0176      0.105
10      -0.8742      91.893       -0.8651      91.966       0.0091      0.072
11.25   -0.2271      -47.267      -0.2109      -47.192      0.0162      0.075
12.5    -0.8974      -176.616     -0.8878      -176.474     0.0096      0.142
======  ===========  ===========  ===========  ===========  ==========  ==========

The model stands 0.01 to 0.03 dB above the transistors at every tone, and its phase leads by 0.04
to 0.14 deg. That phase difference changes by 0.11 deg across the 5 kHz band, so the group
delays differ by about 0.06 us. The 10 kHz tone reads the same figures as
the filter bench in the release sign-off. We did not trace the rest of this small gap.

Planted fault on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

The patch ``tests/faults/high_corrector_phase.patch`` sums the 13.33 kHz corrector on the wrong
phase in sum_sh. Under it the tap run reads that section on phase 1 a period late, and the model
gives -1.497 dB at 10 kHz, a ripple of 4.47 dB, a delay of 221.7 to 361.3 us and a stopband of
23.2 dB at tt (the model bench on a copy of the tree of bd0b11e with the patch applied). The
fault entry ``high_corrector_phase_model`` holds that it fails ``group_delay_min``, and in the CI
run on 2aa9a03 all 32 samples read 221.05 to 222.87 us. The plan
expected this slip to act as a pure one-sample delay of the corrector (254.6 us, 34.2 dB). On
the circuit the corrector's charge lands in phi1, and Cd, which is 19/20 of Cf, takes most of it
out again in the next phi2, so the slip is far worse than a delay.

Records through the model
~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-mismatch`` runs the model bench at every corner with the 8 locked mismatch samples,
and ``make datasheet-plots`` draws them together. The worst samples of that run (``signoff sim
signoff/haclin.toml model --corner C --samples 8`` for each corner on the tree of 05db3c0) were:

==========  ==========  ===========  ===========  ==========
Corner      Ripple      Least delay  Most delay   Stopband
            (dB)        (us)         (us)         (dB)
==========  ==========  ===========  ===========  ==========
tt          1.185       263.39       335.29       49.74
ss_hot      1.185       263.43       335.29       49.76
ss_cold     1.187       263.41       335.33       49.77
ff_cold     1.185       263.36       335.29       49.71
==========  ==========  ===========  ===========  ==========

The CI run on 2aa9a03 gave the same figures, and the plot below is drawn from it. The corners barely differ, because the response is set by capacitor ratios and the OTAs leave at
most 0.8% of a transfer in sum_sh and 126 ppm in a biquad. The spread is the mismatch's.

.. image:: plots/response_mismatch.png

``make model-records`` drives the model at full scale with sines of 0.25 V peak and square waves
of 0.2 V peak for 3000 periods each, at every section centre and at the frequency of each state's
greatest gain (19 frequencies from 6615 to 13355 Hz), and then 1 dB over full scale at the
frequency that drove each waveform hardest. The model does not clip, so a peak past the OTA's
swing would show where the transistors compress. The swing is the 0.45 V about vcm at which the
``ota_swing`` bench holds the OTA's gain. Every corner gave the same peaks to 0.1 mV
(``signoff sim benches/model_records.toml model_records --corner C --samples 0`` for each
corner, as ``make model-records`` runs it, on the tree of 4ac0fc2):

=================================  ========  ===========================
Case                               Peak      State
=================================  ========  ===========================
0.5 Vpp sine                       0.3825 V  v1 of the 9.17 kHz section
0.4 Vpp square at 9167 Hz          0.3899 V  v1 of the 9.17 kHz section
L1 bound of a 0.2 V peak input     0.3899 V  same
1 dB over full scale, square       0.4375 V  same
vout at full scale                 0.2845 V
=================================  ========  ===========================

So the states stay 60 mV inside the swing at full scale and 12.5 mV inside it at 1 dB over,
which answers finding 8 of the design review. A square wave at a section centre reaches the L1
bound of that state's impulse response, so no input within full scale drives a state further.

Layout
------

Every section is drawn by ``layout/biquad.py SECTION`` (``make layout`` writes all six to
``build/gds/``, ``make layout-plot`` redraws ``doc/plots/layout.png`` from ``biquad_7k50``). The
script calls Magic's device generators for every transistor, each with its own guard ring, draws
the MIM capacitors itself, and places and wires everything with gdstk. There is no router. The
drawing that every layout script shares (devices, finger rows, the OTA, switches, unit cell,
array assignment, column placement, trunks) is in ``layout/common.py``.

The netlists give every device, size, finger count and net: the OTA's transistors from
``spice/ota.spice``, each switch with its w, wn, wp, nf and nets from ``spice/biquad_core.spice``,
and the unit counts, plate nets and MIM loads from the section's own file. The script keeps the
layout knowledge (which row a device goes in, the ABBA patterns, dummies) and stops with a
message when the netlist asks for something that a pattern can't draw, for example an input
pair whose nf is no multiple of 4.

.. image:: plots/layout.png

Floorplan
~~~~~~~~~

The transistors sit in a column of rows on the left: OTA1 (folding sources, pmos cascodes, nmos
cascodes and clamps, mirror, input pair and tail), the near-vcm switches, the ground-side switches
and the transmission-gate nfets, the transmission-gate pfets, then OTA2 in the opposite order. The
section's two MIM loads close the column, the 1.5 pF load on out above OTA1 and the 3 pF load on
v2 below OTA2, so that each sits next to the OTA that drives it. The script takes their sizes from
the ``XCload_out`` and ``XCload_v2`` lines of the section's file and stops if that file puts its
loads on other nets. Every source and drain is taken up on met2 to a met3 track above
its row, and every gate down to a track below it. The gap between two rows holds the upper row's
gate tracks and the lower row's strip tracks with a vss track between them, so clock tracks never
run beside a virtual-ground track. Vertical met4 trunks right of the column join the rows. The
clock trunks are packed next to the devices and the capacitor nets next to the array, on a 2 um
pitch.

The capacitor array is on the right. Each unit is a 6.92 um cap_mim_m3_1, with its met3 bottom
plate on the driven side and its top plate towards the virtual ground. Horizontal channels
between the unit rows carry the lines: top-plate lines on met3 and bottom-plate lines on met2,
with a vss line between every two signal lines. Even rows take their top plates up and odd rows
down (and the other way for the bottom plates), so each channel serves the rows on both its
sides. The lines end on met4 trunks left of the array, and one met3 jumper for each net joins
those trunks to the column's at a height that no track or line uses.

Wiring between the plates
~~~~~~~~~~~~~~~~~~~~~~~~~

Any wiring capacitance between a capacitor's two plate nets adds to that capacitor, so the ratios
hold only if every capacitor gains the same share for each of its units. The array is drawn for
that in three ways:

- A top plate has no met4 plate over it. Magic counts met4 over met3 as wiring even where capm
  lies between them, and the generator's full met4 plate gave about 5.4 fF between the plates of
  every unit. Each unit is contacted by a 1.0 x 0.4 um met4 pad with two vias at the end of its
  stub, and each load by a pad with eight vias at the middle of its top edge. The sign-off
  extracts no resistance, so the spreading resistance of capm from the pad is not in its figures.
- Every top-plate channel has a vss line at both edges, so no top-plate line runs beside the
  bottom plates of the rows on either side.
- The trunks left of the array run its whole height. The bottom-plate trunks come first, then
  vss, then the top-plate trunks next to the array, so no capacitor has its two trunks side by
  side.

What remains is about 0.24 fF a unit, mostly each unit's own stub and pad over its bottom
plate, and every capacitor reads 0.23 to 0.28% above its units at tt (below).

Capacitor array
~~~~~~~~~~~~~~~

The 194 units take a 15 x 15 grid with a ring of dummy units around it (289 units in all).
Every capacitor is placed about the centre so that its centroid is exactly the array's centre:
the smallest odd count (c_couple) takes the centre unit, the next odd counts take triples of
units near the centre whose coordinates sum to zero, and the rest go in point-mirrored pairs
handed out by radius to whichever capacitor is furthest behind its share. So every capacitor
has the same radial spread. Units left over (the corners and three cells beside the triples) are
dummies. Dummies have both plates on vss, and LVS drops them. Each section's counts give its own map. The map of
this section (``layout/biquad.py --map``, top row first):

::

   . . . . . . . . . . . . . . . . .
   . . . . B A B A B B B B . . . . .
   . . . A A B A B A B B A A A . . .
   . . D D A B I B A A D A A A B . .
   . A B D B A A B A B B D A B F . .
   . B A A B A A B A B A D B F B A .
   . A B B B D B B B A A B A A A D .
   . A D A A A . F D . D F C B A B .
   . C B A B B A D C F A B B A B C .
   . B A B C F D B F D B A A A D A .
   . D A A A B A A B . B D B B B A .
   . A B F B D A B A B A A B A A B .
   . . F B A D B B A B A A B D B A .
   . . B A A A D A A B I B A D D . .
   . . . A A A B B A B A B A A . . .
   . . . . . B B B B A B A B . . . .
   . . . . . . . . . . . . . . . . .

A is c_int1, B c_int2, I c_in, C c_couple, F c_freq, D c_damp, and a dot a dummy.

Matching
~~~~~~~~

The input pair, the folding sources and the mirror are each one multi-finger device whose
fingers are shared between the two halves on the drain strips (ABBAABBA, or ABBA for the
mirror), with a dummy finger at each end whose every terminal is on the common source. The
cascode pairs have no common node, so each is four separate segments in the order ABBA. Finger
widths add up exactly to the schematic's widths.

Sign-off
~~~~~~~~

``signoff run signoff/haclin_biquad.toml -j 2`` on commit ef57e96 passed on every check (lock,
drc with the KLayout deck and Magic's full rules, lvs, pex, spec and the planted fault). It
reported an area (``biquad_7k50.area_um2``) of 79,998 um2, 2,955 fF of extracted wiring
capacitance, and the following settling on the extracted netlist (``settle.settle_ns``, the
slower of the two OTAs, no mismatch):

==========  ==========  ==========  ==========
tt          ss_hot      ss_cold     ff_cold
==========  ==========  ==========  ==========
285.9 ns    378.0 ns    380.8 ns    209.0 ns
==========  ==========  ==========  ==========

The limit is 400 ns. ``signoff sim signoff/haclin.toml settle --corner tt --samples 0``, where
the drawn section is a listed cell of the whole-filter configuration, gave the same 285.9 ns on
that commit. With full met4 top plates on the units and loads and the earlier array wiring
(commit 787755e), the same sign-off run passed at 399.6 ns at ss_cold. The planted fault
``layout_couple_to_freq`` moves one c_couple unit onto the c_freq lines, and lvs fails on it.

With all seven cells drawn, sum_sh on two OTAs and the 96/1.2 um pmos cascodes, the release
sign-off of be367e5 read 276.7, 367.2, 380.7 and 205.2 ns for this section (tt, ss_hot, ss_cold,
ff_cold) and an area of 80,929 um2. The datasheet gives all six sections.

The section's phi1b and phi2b have no device inside. They are drawn as short labelled met4
stubs, and LVS accepts them as ports with nothing on them.

The extracted wiring capacitance of the main nets (``signoff extract signoff/haclin_biquad.toml``
on commit ef57e96), against the estimates that the schematics of the undrawn sections carry:

===  ===============================================  ==================================
Net  Extracted, to every other net                    Estimate of the schematics
===  ===============================================  ==================================
vg1  343 fF (262 vss, 23 vg2, 19 out, 9 OTA1 tail)    15 fF wire and 0.2 fF a top plate
vg2  301 fF (215 vss, 23 vg1, 19 v2, 10 vcm)          15 fF wire and 0.2 fF a top plate
out  466 fF (331 vss, 60 v2, 19 vg1, 10 OTA1 fold_n)  40 fF wire and 2 fF a bottom plate
v2   530 fF (387 vss, 60 out, 19 vg2, 14 fr_bot)      20 fF wire and 2 fF a bottom plate
===  ===============================================  ==================================

Most of it is the channel lines and trunks against the vss lines and the substrate. The plate
estimate holds (Magic's met3 figures give about 2.1 fF a bottom plate against the substrate),
but the wire estimates are low by more than ten times, because each large net has well over a
millimetre of channel line.

Extracted capacitors
~~~~~~~~~~~~~~~~~~~~

The ``sections`` bench reads every capacitor as the current into one plate with only the other
plate moving, so wiring between the two plate nets counts. The extracted section
(``signoff sim signoff/haclin.toml sections --corner CORNER --samples 0`` on commit ef57e96)
against its schematic (the same with ``--schematic``), in fF at tt, with the extra share at the
other corners:

=========  =====  =========  =========  =====  ===============  =======
Capacitor  Units  Schematic  Extracted  Extra  ss_hot, ss_cold  ff_cold
=========  =====  =========  =========  =====  ===============  =======
c_int1     80     7997.6     8016.3     0.23%  0.20%            0.27%
c_int2     75     7497.8     7516.8     0.25%  0.22%            0.29%
c_in       2      199.9      200.5      0.28%  0.24%            0.32%
c_couple   5      499.8      501.1      0.24%  0.21%            0.28%
c_freq     9      899.7      901.9      0.25%  0.22%            0.28%
c_damp     23     2299.3     2304.9     0.24%  0.21%            0.28%
=========  =====  =========  =========  =====  ===============  =======

The wiring is the same at every corner, so its share follows the corner's unit (114.5 fF at both
ss corners, 86.6 fF at ff_cold). The section's pole and residue from the same runs at tt:

======================  =========  =========
Figure                  Schematic  Extracted
======================  =========  =========
angle (deg)             4.955992   4.956040
radius                  0.9903628  0.9903627
residue                 0.0287253  0.0287383
least group delay (us)  264.177    264.134
``unit_errors``         0          0
======================  =========  =========

At ss_hot, ss_cold and ff_cold the extracted angle is within 0.00006 deg of the schematic's and
the least delay within 0.05 us. With mismatch (``--samples 8 -j 2`` at each of the four corners
on the same commit), ``unit_errors`` was 0 in all 32 samples and the least delay ranged from
263.34 us (ff_cold, sample 6) to 264.32 us.

Merged fingers
~~~~~~~~~~~~~~

Magic writes one transistor per finger, 173 in this section where the schematic has 41, and
device evaluation sets the run time of the whole filter. Sign-off therefore simulates our own
netlist (``extracted`` in both configurations): ``make layout`` extracts the section through
``signoff extract`` and ``python -m haclin.fingers`` merges the fingers that share model, l,
gate, bulk and drain-source pair into one device with the total w, nf fingers and the summed
diffusion, so that mismatch draws on the whole gate area. The eight dummies with every terminal
on one net (at the folding sources and the mirrors) are dropped, and every capacitor stays as
its own instance. The result has 43 transistors and the same 2,955 fF of wiring, and pex matches
it against the schematic. The two beyond the schematic's 41 are the input pairs' end dummies,
whose drain, gate and source are all on the tail, so their diffusion loads it. signoff extract
refuses a layout that does not match its schematic, so a layout fault leaves no merged netlist
and lvs fails on the GDS itself.

The two netlists against each other at ss_cold, on 0251606 with all seven cells drawn
(``signoff sim signoff/haclin_biquad.toml settle --corner ss_cold`` and ``signoff sim
signoff/haclin.toml sections --corner ss_cold --samples 0``, each once more with ``-D merged=``):

==============================  ==========  ==========
Figure                          Magic       Merged
==============================  ==========  ==========
``settle.settle_ota1_ns``       381.68      379.87
``settle.settle_ota2_ns``       387.67      387.25
``settle.settle_phi2_ns``       116.89      116.17
``sections.angle_7k50_deg``     4.955953    4.955953
``sections.radius_7k50``        0.99036166  0.99036166
==============================  ==========  ==========

The row's figure (the slower OTA) differs by 0.42 ns and OTA1 by 1.8 ns, within the 2 ns that we
allow, and the pole is the same to every printed digit. The merged OTA1 settles a little sooner
because at ss the kit shifts vth by a term in 1/w, which the merged device reads with its total
w: the input pair needs 0.35 mV less gate voltage for its 17.7 uA as one device of nf = 8 than
as eight separate fingers. The sections bench holds every plate net, so the transistors do not
enter its figures. sum_sh merges from 221 transistors to 62, and the seven drawn cells hold 320
against 1,259 in Magic's netlists.

Run time of the whole filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``filter`` bench runs 0.35 ms of the whole filter with a 10 ns cap on the time step. On
b803074 (one section drawn, its netlist as Magic wrote it, ngspice's sparse solver) it took 2012 s
alone at ff_cold and about 900 s at tt. A 40 us cut of the ff_cold deck, run beside four to eight
other runs, shows where the time goes:

==========================  ==========  ==================================
Run                         Wall (s)    Points, iterations a point
==========================  ==========  ==================================
as in the bench             411         11,384 (2,175 rejected), 7.6
time-step cap 20 ns         399         9,686
gear, order 2               450         16,670
KLU                         369
KLU, trtol 14               450
KLU, itl4 30                374
KLU, xmu 0.45               367
tt, KLU                     156         8,540, 3.7
==========================  ==========  ==================================

Device evaluation took 318 s of the first run, the factorisation 53 s and the solve 16.5 s, and
60% of the points lie within 40 ns of a clock edge. phase_gen alone with its 2 pF loads needs 6.6
iterations a point at ff_cold against 3.5 at tt, so its fast edges at ff_cold set the cost. What
cuts it while keeping the figures is fewer device evaluations and a quicker solver: the merged
fingers (Merged fingers, above) and KLU (``.options klu`` in the deck). With both and all seven
cells drawn (a89fee2) the same 40 us cut took 96 s with 11,307 points and 86,307 iterations,
beside eight to twelve other runs.

Neither lever moves the figures. On 0251606 at tt the whole filter gave:

=====================  =============  =============
Figure                 KLU            sparse
=====================  =============  =============
gain_10k_db            -0.8902        -0.8901
phase_10k_deg          91.873         91.873
power_mw               1.3423         1.3423
offset_mv              -12.332        -12.334
ngspice wall time (s)  380            466
=====================  =============  =============

The sparse run is the bench's deck with ``klu`` taken out of its options, and its figures come
from the same fit as the bench's. Both ran beside about ten other runs. The same bench with
``-D merged=``, which simulates Magic's netlist of every drawn cell (1,259 transistors in the
seven cells against 320 merged), had not finished after 30 minutes, the time-out that the bench
had then.

Alone, with nothing else on the machine, the whole filter at ff_cold took 803.7 s of ngspice and
14 min 31 s (868 s of CPU) for the whole ``signoff sim signoff/haclin.toml filter --corner
ff_cold --samples 0`` on be367e5, whose netlists are those of fd8a1ae. It read -0.9585 dB at
10 kHz with the model within 0.0101 dB. Under CI's load that is 1.5 to 2 times as long, about 22
to 29 minutes, and the bench's time-out (``minutes`` in ``signoff/haclin.toml``) is set at twice
the longer of those.

CI's time
~~~~~~~~~

Every bench run of the five configurations shares the 8 cores, so CI's length follows its CPU
time more than any one bench. The CI run on a9a787f took 62 min 13 s with 476 min 25 s of user
CPU time for its children. By the ngspice wall time of each run, ``sum_taps`` (with its planted
fault's runs) held about 40% of it, the model bench 29% and ``section_taps`` 17%. Run alone on
the netlists of that run, one section of ``sum_taps`` at tt took 36 s at reltol 1e-5 and 72 s at
1e-6, one of ``section_taps`` 86 s, one model tap-arrival run 4 s at tt and 14.6 s at ff_cold,
and one settling deck 95 s, 35 s of it the tighter-tolerance run. What changed, with the checks
that each still answers:

- ``sum_taps`` over 4 periods with the step in period 2 (from 7 and 4): the held vout is within
  16 uV of its level by period 1 at ff_cold, and the weights moved by 0.03% at most.
- ``section_taps`` over 12 periods (from 22): cut to 12 periods, the runs of a9a787f gave the
  right shift with at most 3% of the response left and every wrong one 13% or more.
- The tighter-tolerance settling run in the 7.5 kHz deck only (Settling, above).
- The model's tap-arrival runs clocked by ideal phases (Parameters, above).
- ``haclin.toml`` at ``-j 12``, so that each of its four faults has three cores; with ``-j 8``
  the model fault ran two points at a time and ended 16 minutes after the faults began.

The CI run on df94c74 then took 34 min 54 s with 262 min 60 s of user CPU time, and passed.

Drawn cells
~~~~~~~~~~~

All six sections and sum_sh are drawn, side by side here to scale (capm, met4, met3, diff and
poly):

.. image:: plots/cells.png

``python -m haclin.cell_records`` gives one row for each cell. The area is the bounding box of
the top cell in ``build/gds/CELL.gds``. A net column sums the C elements on that net in Magic's
netlist (``build/extracted/magic/CELL.spice``), to every other net and vss alike. The MIM units
and loads are devices in that netlist, so they are not in the sums. Each figure is given
against the ``Cw_`` load to vss that the cell's schematic carried before it was drawn (commit
b803074), as extracted / estimate. biquad_7k50 was drawn first and never carried one. A section's
nets are vg1, vg2, out and v2, and sum_sh's are vg, out and cd_top. The pole columns give the
extracted angle and radius of each section from the ``sections`` bench, with their shift from
the same bench on the schematic.

============  ==========  ============  ==========  =========  ===============  ===========  ===============  ==========  ============
Cell          Area (um2)  vg1, vg (fF)  vg2 (fF)    out (fF)   v2, cd_top (fF)  Angle (deg)  Angle shift (%)  Radius      Radius shift
============  ==========  ============  ==========  =========  ===============  ===========  ===============  ==========  ============
biquad_6k67   71,997      258 / 31.4    250 / 31.2  347 / 147  418 / 189        4.403974     -0.0008          0.99044110  +3.7e-07
biquad_7k50   80,929      343 / -       301 / -     469 / -    533 / -          4.955992     +0.0009          0.99036207  -5.0e-08
biquad_9k17   87,585      327 / 35.2    315 / 33.6  446 / 183  531 / 215        6.056039     +0.0037          0.99046681  -1.2e-06
biquad_10k83  87,585      323 / 34.2    284 / 29.6  446 / 185  449 / 163        7.153800     -0.0050          0.99045928  -4.3e-07
biquad_12k50  87,650      325 / 34.4    308 / 32.4  453 / 185  501 / 193        8.257430     -0.0043          0.99041515  -6.7e-07
biquad_13k33  85,312      332 / 36.2    304 / 32    472 / 201  492 / 191        8.804945     -0.0027          0.99041409  -7.1e-07
sum_sh        82,923      170 / 37      -           209 / 105  155 / 8.8        -            -                -           -
============  ==========  ============  ==========  =========  ===============  ===========  ===============  ==========  ============

The figures come from ``make cell-records`` in a fresh clone of be367e5, whose cells are those of
fd8a1ae (sum_sh with its two OTAs, the OTA with 96/1.2 um pmos cascodes). It redrew and
extracted every cell and then ran

::

   signoff sim signoff/haclin.toml sections --corner tt --samples 0 --schematic --out build/records/sections_schematic
   signoff sim signoff/haclin.toml sections --corner tt --samples 0 --out build/records/sections_extracted
   python -m haclin.cell_records build/records/sections_schematic build/records/sections_extracted --plot doc/plots/cells.png

The extracted run simulates the merged netlists.

A section's virtual grounds carry eight to ten times their estimate, and its out and v2 two to
three times. In the sections 69 to 77% of each figure is to vss, and in sum_sh 48 to 56% (a sum
over the C elements of Magic's netlists of the same clone). sum_sh's vg carries 4.6 times its
estimate and its cd_top is furthest off, at 155 fF against 8.8 fF. Note that a section's
out figure ends at the cell's edge, while its estimate held 40 fF of wire to sum_sh, which
``spice/haclin.spice`` now carries (``Cw_s6k67`` and the like).

The poles hardly move, because the wiring between the plate nets adds about the same share to
every capacitor. In the same two runs every capacitor of the sections and of sum_sh reads 0.23 to
0.34% above its schematic value, apart from the switched capacitance of Cd's top plate
(``cap_sum_cd_switched``), which reads 2052 fF against 1913 fF, 7.3% above, through the wiring of the
toggled plate (Summing sample-and-hold, above). The largest angle shift is 0.0050% (biquad_10k83), a quarter of
the 0.02% budget on any angle, and no radius moves by more than 1.2e-6.

Crossings
---------

``make crossings`` runs the short benches at six crossings of the specification's ranges that the
four sign-off corners miss (``benches/crossings.toml``). The run below was made outside CI on the
tree of commit ef7396a, with the drawn section extracted in every bench that uses it.

===========================  =========  =========  =========  =========  =========  =========
Figure                       ff 1.62 V  ff 1.98 V  ss 1.62 V  ff 1.98 V  sf 1.8 V   fs 1.8 V
                             85 C, low  85 C       -40 C,     -40 C,     27 C       27 C
                                                   low        high
===========================  =========  =========  =========  =========  =========  =========
OTA gain, top of swing (dB)  66.55      76.58      75.17      79.23      74.77      77.14
phase margin, worst (deg)    67.54      71.12      59.92      71.63      69.38      66.99
phase gap, least (ns)        14.2       10.0       15.8       7.7        12.0       11.1
settling, drawn (ns)         243.9      288.3      226.8      359.5      304.2      270.5
bias start-up (us)           3.49       3.49       4.91       5.16       4.45       4.24
switch tau, worst (ns)       5.17       2.67       9.52       1.81       3.03       4.45
sum_sh residue (ppm)         230        1340       701        5012       3502       1488
sum_taps weight spread (%)   0.0007     0.0001     0.0007     0.0001     0.0008     0.0001
===========================  =========  =========  =========  =========  =========  =========

Every sum_taps run found every sign and sample right. The worst loop is OTA2 of the 6.67 kHz
section in phi2 at every crossing, and it is lowest at ss, 1.62 V, -40 C with passives low
(59.9 deg). The slowest settling is at ff, 1.98 V, -40 C with passives high (359.5 ns), where the
high resistors give the least bias current. The gain at the top of the swing at ff, 1.62 V, 85 C
is kept as our own row ``ota_gain_swing_high_fast_hot``. The whole filter, fitted on held
samples, read -0.472 dB (1.363 mW) at ff, 1.62 V, 85 C with passives low, and -0.420 dB at ss,
1.62 V, -40 C with passives low.
