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

Cd is one unit below Cf, so the leftover pole sits near 0.04 and the damping stays monotonic even
with the toggled plate's parasitic. A positive section's Cs is charged to v1 at the end of phi1
and dumped in phi2, and a negative section's Cs is connected between v1 and the virtual ground in
phi2. Both therefore reach vout in the same phi2, and vout is valid at its end and held through
the next phi1. Each section has its own summing capacitor, so that each residue can be rounded on
its own.

The delay that the specification holds is the one from the continuous input to the held output.
The input is sampled at the start of period n, vout steps during phi2 of the same period and holds
for a period, so the stair is centred one clock period (1.835 us) after the sample. The design
script adds that latency to the delay of the sampled sum and centres rho on the result.

OTA and bias
------------

All 13 amplifiers are the same single-ended folded cascode (``ota``). The nfet_01v8_lvt input
pair (68/1 um) runs at gm/ID 22 for about 360 uS at tt, long enough to keep its flicker noise
small. The pfet folding sources run at gm/ID 13, so their noise refers to the input at a fraction
of the pair's, and they carry less than the tail. Two small lvt diodes from vdd hold the folding
nodes up during a large step, so that the whole source current slews the output. The wide-swing
nmos mirror is lvt too, for its lower flicker. Each OTA takes about 44 uA at tt, set by
``python -m haclin.ota_sizing`` from the gm/ID tables.

``bias_ref`` is a beta multiplier (K = 4, res_high_po) whose 5 uA branch current gives vbn, with
resistor drops above and below two diodes for the cascode gates vcn and vcp, and a diode for vbp.
A weak pull-up senses vbn and kicks the core while it is low, and it is off in normal operation.

The OTA works in four feedback configurations. In phi1 an integrator has a feedback factor of
0.70 or more, and in phi2 each OTA holds with little or nothing on its virtual ground. OTA2 then
sees only c_damp on its output, which left it 35 deg of phase margin at ss_cold, so each biquad
has a 2 pF MIM load on v2. sum_sh works at a feedback factor near 0.14 in phi2 and drives the
5 pF load.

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

For example, at tt the sampled outputs give 182 uV alone (132 uV through v1, 125 uV through
v2 and c_freq, 11 uV from sum_sh), and all the OTA terms together give 248 uV.

The bias and vcm sources are not part of the estimate. The biquad OTAs use the mean unit counts of
the six sections.
