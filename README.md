# Haclin

Haclin is a SKY130 analog IP block: the channel filter of a data-communications receive path. It
is a linear-phase switched-capacitor bandpass filter for the octave from 7.5 to 12.5 kHz, whose
group delay stays at 300 us plus or minus 40 us across that band. The filter is built by z-plane
Lerner pole-residue synthesis: six bandpass biquads, each one complex pole pair on a circle of
radius 0.990439, are summed with alternating signs into a damped-integrator sample-and-hold,
clocked at 545 kHz. There is no all-pass equaliser. The technique follows C. A. Lish, "A z Plane
Lerner Switched-Capacitor Filter", IEEE Journal of Solid-State Circuits, 1984.

```
             +-> biquad_6k67  --(- rho Cs)--+
             +-> biquad_7k50  --(+ Cs)------+
 vin --------+-> biquad_9k17  --(- Cs)------+--> sum_sh (Cf, Cd just under Cf) --> vout
 (1 kOhm)    +-> biquad_10k83 --(+ Cs)------+
             +-> biquad_12k50 --(- Cs)------+
             +-> biquad_13k33 --(+ rho Cs)--+
 clk --> phase_gen --> phi1, phi1d, phi2, phi2d and complements --> every switch
 bias_ref (self-biased, start-up) --> vbn vbp vcn vcp --> 13 OTAs
 vcm (vdd/2 from the chip's reference) --> OTA inputs and capacitor plates
```

## Results

Every figure below comes from `.ci/run` in a fresh clone of commit c7ec978 (exit 0), which ran
`signoff run` on both configurations: `signoff/haclin.toml` ended SIGNOFF OPEN with every failing
item on `signoff/pending`, and `signoff/haclin_biquad.toml` ended SIGNOFF PASS. The 7.5 kHz section
(`biquad_7k50`) is drawn by `layout/biquad.py` and simulated extracted (Magic, C only) in every
bench that uses it; the other five sections, sum_sh, phase_gen and bias_ref are schematics with
junction areas and estimated wire and plate loads. The real-number model is not built, so the
rows that the specification judges on the model are open.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | From |
|---|---|---|---|---|---|---|
| Gain at 10 kHz, whole filter, held samples (dB) | -0.5 +-1 at tt, +-1.5 at every corner | -0.676 | | | worst -0.749 (ff_cold), best -0.601 | transistors, drawn section extracted, `filter` |
| Supply power (mW) | 1.4 or less at tt | 1.209 | | | | same, `filter` |
| Output offset, untrimmed (mV) | reported | -12.25 | | | -22.2 to -6.8 over the corners | same, `filter` |
| OTA settling to 0.05% from the phi1 edge (ns) | 400 or less | | | 351.1 (worst) | 192.4 (least) | extracted section, `settle` (both configurations) |
| OTA phase margin, worst of 26 loops (deg) | 55 or more | | 66.8 (greatest) | | 61.7 (worst) | real netlists, drawn section extracted, `ota_loop` |
| Bias start-up (us) | 50 or less | | | 6.3 (worst) | 3.9 (least) | schematic, `bias_start` |
| Output noise 6.67 to 13.33 kHz (uV rms) | 300 or less at tt and ss_hot | 323.7 | 356.0 | | | estimate from `.noise` and kT/C, now with the sampled OTA output noise: **missed**, pending |
| Drawn section DRC, LVS, area | zero errors, matched | pass, pass, 72,048 um2 | | | | `signoff/haclin_biquad.toml` |
| Passband ripple, group delay, stopband, model agreement | 2 dB, 260 to 340 us, 36 dB, 0.5 dB | open | open | open | open | model, not built yet |

Our own rows hold at every corner in the same run, except two on the drawn section. The
`sections` bench measures every capacitor in place under 8 mismatch samples a corner: the
state-space model of those capacitors gives a ripple of 1.14 to 1.23 dB, a greatest delay of
334.2 to 335.0 us and a stopband of 41.2 to 43.2 dB, but its least delay reached 259.79 us in one
of 32 samples (ff_cold), and 3 to 4 capacitors of the drawn section read back one or more units
high, because the extracted array adds 5 to 8.5% to each capacitor unevenly. Both stand in
`signoff/pending`. The OTA keeps 66.5 dB at the top of the swing at ff, 1.62 V and 85 C, the
sum_sh weights agree to 0.003% at a tenfold tighter tolerance, the residues left at the end of a
phase are at most 116 ppm (biquad OTAs) and 0.8% (sum_sh, budgeted at 2%), and the planted faults
(start-up kick gate, high corrector on the wrong phase, one c_couple unit wired to c_freq) are all
caught. The noise and mismatch details, the crossings of the supply, temperature and process
ranges (`make crossings`), the error budget and the layout are in `doc/design.rst`.

![response of the netlists' units](doc/plots/response.png)

![the drawn 7.5 kHz section](doc/plots/layout.png)

The first plot is the design script's response of the netlists' units, and the second is the
drawn section as `make layout-plot` renders it.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | input | signal, around vcm; full scale 0.5 Vpp sine or 0.4 Vpp any waveform |
| vout | output | held output, valid at the end of phi2; drives 5 pF |
| vcm | input | analog ground at vdd/2 |
| clk | input | 545 kHz clock, 50% duty |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

## Using the project

Two commands do all the set-up on a fresh machine and run the work:

```
make filter     # the whole filter on transistors at tt: prints gain_10k_db, power_mw, offset_mv, wall_s
make layout     # build/gds/biquad_7k50.gds from layout/biquad.py (needs Magic)
make test       # pytest, the layout, then signoff run on both configurations, then the pending list
```

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45 and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in
`signoff/pending`, which CI prints. `make` installs the Python packages it imports (numpy, pytest)
into `build/venv`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `ota`, `bias_ref`, `phase_gen`, `switches`, `cap_units`, `biquad_core`, six `biquad_*`, `sum_sh`, `haclin` |
| `benches/` | ngspice decks and command testbenches run by signoff |
| `python/haclin/` | design scripts: ideal response, capacitor units, state-space model, gm/ID tables, OTA and switch sizing, measurements, bench helpers, plots |
| `signoff/` | `haclin.toml`, the locked limits and `pending` |
| `tests/` | pytest, with our own inputs in `tests/cases/` |
| `doc/` | design notes (`design.rst`), design review (`design_review.rst`), design failures (`failures.rst`), plots |
