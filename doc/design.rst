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

The bias and vcm sources are not part of the estimate. The biquad OTAs use the mean unit counts of
the six sections.

Layout
------

One section, ``biquad_7k50``, is drawn by ``layout/biquad.py`` (``make layout`` writes
``build/gds/biquad_7k50.gds``, ``make layout-plot`` redraws ``doc/plots/layout.png``). The script
calls Magic's device generators for every transistor, each with its own guard ring, and places
and wires everything itself with gdstk. There is no router.

.. image:: plots/layout.png

Floorplan
~~~~~~~~~

The transistors sit in a column of rows on the left: OTA1 (folding sources, pmos cascodes, nmos
cascodes and clamps, mirror, input pair and tail), the near-vcm switches, the ground-side switches
and the transmission-gate nfets, the transmission-gate pfets, then OTA2 in the opposite order and
the 2 pF load on v2 at the foot. Every source and drain is taken up on met2 to a met3 track above
its row, and every gate down to a track below it. The gap between two rows holds the upper row's
gate tracks and the lower row's strip tracks with a vss track between them, so clock tracks never
run beside a virtual-ground track. Vertical met4 trunks right of the column join the rows. The
clock trunks are packed next to the devices and the capacitor nets next to the array, on a 2 um
pitch.

The capacitor array is on the right. Each unit is a 6.92 um cap_mim_m3_1 from the generator,
with its met3 bottom plate on the driven side and its top plate towards the virtual ground.
Horizontal channels between the unit rows carry the lines: top-plate lines on met3 and
bottom-plate lines on met2, with a vss line between every two signal lines. Even rows take their
top plates up and odd rows down (and the other way for the bottom plates), so each channel
serves the rows on both its sides. The lines end on met4 trunks left of the array, and one met3
jumper for each net joins those trunks to the column's at a height that no track or line uses.

Capacitor array
~~~~~~~~~~~~~~~

The 194 units take a 15 x 15 grid with a ring of dummy units around it (289 units in all).
Every capacitor is placed about the centre so that its centroid is exactly the array's centre:
the smallest odd count (c_couple) takes the centre unit, the next odd counts take triples of
units near the centre whose coordinates sum to zero, and the rest go in point-mirrored pairs
handed out by radius to whichever capacitor is furthest behind its share. So every capacitor
has the same radial spread. Units left over (the corners and three cells beside the triples) are
dummies. Dummies have both plates on vss, and LVS drops them. The unit counts are the table
``UNITS`` at the top of the script, so another section's counts give its own map. The map of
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

``signoff run signoff/haclin_biquad.toml`` on commit d06a4aa passed on every check (lock, drc with the KLayout deck
and Magic's full rules, lvs, pex, spec and the planted fault). It reported an area
(``biquad_7k50.area_um2``) of 72,048 um2, 3,903 fF of extracted wiring capacitance, and the
following settling of OTA1 on the extracted netlist (``settle.settle_ns``, no mismatch):

==========  ==========  ==========  ==========
tt          ss_hot      ss_cold     ff_cold
==========  ==========  ==========  ==========
283.0 ns    364.4 ns    398.8 ns    213.4 ns
==========  ==========  ==========  ==========

The limit is 400 ns, so ss_cold has only 1.2 ns to spare. The schematic gave 333.5 ns there
(``signoff sim signoff/haclin_biquad.toml settle --corner ss_cold --samples 0 --schematic``).
The planted fault ``layout_couple_to_freq`` moves one c_couple unit onto the c_freq lines, and lvs
fails on it.

The section's phi1b and phi2b have no device inside. They are drawn as short labelled met4
stubs, and LVS accepts them as ports with nothing on them.

The extracted wiring capacitance of the main nets (``signoff extract`` on the same commit), against
the estimates that the schematics of the undrawn sections carry:

=====  ===========================================  =================================
Net    Extracted, to every other net                 Estimate of the schematics
=====  ===========================================  =================================
vg1    860 fF (413 out, 243 vss, 144 v2, 24 vg2)     15 fF wire and 0.2 fF a top plate
vg2    685 fF (376 v2, 226 vss, 24 vg1, 23 out)      15 fF wire and 0.2 fF a top plate
out    856 fF (413 vg1, 304 vss, 61 v2, 23 vg2)      40 fF wire and 2 fF a bottom plate
v2     1104 fF (460 vss, 376 vg2, 144 vg1, 61 out)   20 fF wire and 2 fF a bottom plate
=====  ===========================================  =================================

About 5.4 fF of every unit appears as wiring capacitance from its top plate to its bottom
plate (27 fF between cp_top and cp_bot for the 5 units of c_couple), close to the generator's
perimeter figure of 0.19 fF/um along the unit's 27.7 um edge. That is the same share of every unit, so it does not move the ratios,
but it adds to vg1 against out, vg2 against v2 and vg1 against v2. The rest is mostly the
channel lines against the substrate and the vss lines. The plate estimate holds (Magic's met3
figures give about 2.1 fF a bottom plate against the substrate), but the wire estimates are low
by more than ten times, because each large net has well over a millimetre of channel line.
