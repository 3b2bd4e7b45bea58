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

Every figure below comes from `.ci/run` in a fresh clone of commit d90fb89 (exit 0, 21.5 minutes,
with `../shared` beside the clone so that the lock was compared), which ran `signoff run` on both
configurations: `signoff/haclin.toml` ended SIGNOFF OPEN with only the model rows open, all on
`signoff/pending`, and `signoff/haclin_biquad.toml` ended SIGNOFF PASS. The 7.5 kHz section
(`biquad_7k50`) is drawn by `layout/biquad.py` and simulated extracted (Magic, C only) in every
bench that uses it; the other five sections, sum_sh, phase_gen and bias_ref are schematics with
junction areas and estimated wire and plate loads. signoff labels the rows of `haclin.toml`
"on the schematic", as that file is of kind models, but its runs netlist the drawn section
extracted. After that run only the error budget's reading of a run (`python/haclin/budget.py`
and its test) and the docs changed, and `.ci/run` in a fresh clone of 5151bfc (exit 0, 29.7
minutes, the whole filter at ff_cold alone taking 1291 s of its wall time)
gave the same figures. So did `.ci/run` in a fresh clone of 4d90909 (exit 0, 25.9 minutes,
cloned where no `../shared` lies beside it, so the lock was compared by `signoff lock` in the
working tree instead), after two unused pieces of the Python were removed.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | From |
|---|---|---|---|---|---|---|
| Gain at 10 kHz, whole filter, held samples (dB) | -0.5 +-1 at tt, +-1.5 at every corner | -0.432 | -0.422 | -0.388 | -0.459 | transistors, drawn section extracted, `filter` |
| Supply power (mW) | 1.4 or less at tt | 1.209 | | | | same, `filter` |
| Output offset, untrimmed (mV) | reported | -12.06 | -8.74 | -6.59 | -21.99 | same, `filter` |
| OTA settling to 0.05% from the phi1 edge (ns) | 400 or less | 285.9 | 378.0 | 380.8 | 209.0 | extracted section, `settle` (both configurations) |
| OTA phase margin, worst of 26 loops (deg) | 55 or more | 68.2 | 70.4 | 66.0 | 65.6 | real netlists, drawn section extracted, `ota_loop` |
| Bias start-up (us) | 50 or less | 4.16 | 4.68 | 6.31 | 3.89 | schematic, `bias_start` |
| Output noise 6.67 to 13.33 kHz (uV rms) | 300 or less at tt and ss_hot | 273.0 | 280.3 | | | estimate from `.noise` and kT/C on the schematic, `noise` |
| Drawn section DRC, LVS, area | zero errors, matched | pass, pass, 79,998 um2 | | | | `signoff/haclin_biquad.toml` |
| Passband ripple, group delay, stopband, model agreement | 2 dB, 260 to 340 us, 36 dB, 0.5 dB | open | open | open | open | model, not built yet |

Our own rows hold at every corner in the same run. The `sections` bench measures every capacitor
in place under 8 mismatch samples a corner, the drawn section's from its extracted netlist: every
capacitor reads back its unit count in all 32 samples, and the state-space model of those
capacitors gives a ripple of 1.14 to 1.19 dB, a least delay of 263.34 us (ff_cold, sample 6), a
greatest delay of 334.5 to 335.3 us and a stopband of 49.7 to 50.5 dB. The OTA keeps 66.5 dB at
the top of the swing at ff, 1.62 V and 85 C, the sum_sh weights agree to 0.003% at a tenfold
tighter tolerance, the residues left at the end of a phase are at most 126 ppm (biquad OTAs) and
0.8% (sum_sh, budgeted at 2%), and the planted faults (start-up kick gate, high corrector on the
wrong phase, one c_couple unit wired to c_freq) are all caught. The error budget made from the
same run (`python -m haclin.budget --run build/signoff/haclin`) gives a least delay of 261.21 us
in quadrature and 259.74 us with every part taken against us. The noise and mismatch details,
the crossings of the supply, temperature and process ranges (`make crossings`), the error budget
and the layout are in `doc/design.rst`.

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
