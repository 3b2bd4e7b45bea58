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
 bias_ref (self-biased, start-up) --> vbn vbp vcn vcp --> 14 OTAs
 vcm (vdd/2 from the chip's reference) --> OTA inputs and capacitor plates
```

## Results

Every figure below comes from `.ci/run` in a fresh clone of commit 2aa9a03 (exit 0, 29.6 minutes
with nothing else running, an empty HOME and `../shared` beside the clone so that the lock was
compared), which ran `signoff run` on both configurations. `signoff/haclin.toml` ended
`SIGNOFF PASS` (34 of 34 rows, 3 of 3 planted faults caught) and `signoff/haclin_biquad.toml`
ended `SIGNOFF PASS`. The 7.5 kHz section (`biquad_7k50`) is drawn by `layout/biquad.py` and
simulated extracted (Magic, C only) in every bench that uses it, the model's block runs included.
The other five sections, sum_sh, phase_gen and bias_ref are schematics with junction areas and
estimated wire and plate loads. signoff labels the rows of `haclin.toml` "on the schematic", as
that file is of kind models, but its runs netlist the drawn section extracted. After that run
only the docs, the plots and the number format and blank cells of the datasheet's table
generator (`python/haclin/datasheet.py`) changed, and then the model's noise periodogram and the
kT/C density were each made one function for all their users. `.ci/run` in a fresh clone of
c4bc8d0 (exit 0, 30.3 minutes, with no `../shared` beside the clone, so `signoff lock` was run in
the working tree instead) ended `SIGNOFF PASS` on both configurations with the same values in
every row. CI sits at its 30-minute aim, with the whole filter at ff_cold (about 20 minutes)
as its longest path.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | From |
|---|---|---|---|---|---|---|
| Gain at 10 kHz, whole filter, held samples (dB) | -0.5 +-1 at tt, +-1.5 at every corner | -0.432 | -0.422 | -0.388 | -0.459 | transistors, drawn section extracted, `filter` |
| Model against transistors at 10 kHz (dB) | 0.5 or less | 0.213 | 0.201 | 0.170 | 0.241 | `filter`, the model from the same presets |
| Passband ripple, worst of 8 samples (dB) | 2 or less | 1.185 | 1.185 | 1.187 | 1.185 | model, `model` |
| Least group delay, worst of 8 samples (us) | 260 or more | 263.39 | 263.43 | 263.41 | 263.36 | model, `model` |
| Greatest group delay, worst of 8 samples (us) | 340 or less | 335.29 | 335.29 | 335.33 | 335.29 | model, `model` |
| Stopband, worst of 8 samples (dB) | 36 or more (stretch 40) | 49.74 | 49.76 | 49.77 | 49.71 | model, `model` |
| Supply power (mW) | 1.4 or less at tt | 1.209 | | | | transistors, `filter` |
| Output offset, untrimmed (mV) | reported | -12.055 | -8.74 | -6.59 | -21.99 | transistors, `filter` |
| OTA settling to 0.05% from the phi1 edge (ns) | 400 or less | 285.9 | 378.0 | 380.8 | 209.0 | extracted section, `settle` (both configurations) |
| OTA phase margin, worst of 26 loops (deg) | 55 or more | 68.2 | 70.4 | 66.0 | 65.6 | real netlists, drawn section extracted, `ota_loop` |
| Bias start-up (us) | 50 or less | 4.16 | 4.68 | 6.31 | 3.89 | schematic, `bias_start` |
| Output noise 6.67 to 13.33 kHz (uV rms) | 300 or less at tt and ss_hot (stretch 150) | 273.0 | 280.3 | | | estimate from `.noise` and kT/C on the schematic, `noise` |
| Drawn section DRC, LVS, area | zero errors, matched | pass, pass, 79,998 um2 | | | | `signoff/haclin_biquad.toml` |

Every row of the specification is met at every corner it names. Of the stretch rows the 40 dB
stopband is met and the 150 uV noise is missed. The planted faults are the start-up kick gate
(caught by `bias_startup`), the high corrector summed on the wrong phase (caught once by
`sum_tap_delay` and once, through the model, by `group_delay_min`: 221.05 us at ff_cold), and in
the drawn section one c_couple unit wired to c_freq (caught by LVS). There is no synthesised logic in Haclin, so
there is no logic bench and no logic fault. The datasheet (`doc/datasheet.rst`) holds every row
at every corner with its margin, its table written by `make datasheet` from the same run.

Records that CI does not run are recorded in `doc/design.rst`: the model at 8 mismatch samples a
corner (`make model-mismatch`), its state peaks at full scale and 1 dB over it (at most 0.390 V
and 0.438 V against the OTA's 0.45 V swing, `make model-records`), and the whole filter brought
up from a supply ramp on transistors (within 1 mV of its final offset after 1.003 ms at tt and
1.008 ms at ss_cold, `make bringup`).

The release is held back by the one item on `signoff/pending`, which is our own: the capacitor
units miss the plan's rounding targets, and the error budget with every part taken against us
gives a least delay of 259.74 us, under the 260 us limit, although the model over every corner
and sample gives 263.36 us. `signoff run --release` was therefore not run.

![model response with mismatch](doc/plots/response_mismatch.png)

![the drawn 7.5 kHz section](doc/plots/layout.png)

The first plot is the model's amplitude and group delay over the passband at the 8 mismatch
samples of every corner, from the CI run above, and the second is the drawn section as
`make layout-plot` renders it.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | input | signal, around vcm; full scale 0.5 Vpp sine or 0.4 Vpp any waveform |
| vout | output | held output, valid at the end of phi2; drives 5 pF |
| vcm | input | analog ground at vdd/2 |
| clk | input | 545 kHz clock, 50% duty |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

## Using the project

These commands do all the set-up on a fresh machine and run the work:

```
make filter          # the whole filter on transistors at tt, with the model beside it
make model           # the real-number model at tt, its parameters from its own block runs
make layout          # the six sections and sum_sh in build/gds/, and their merged extractions (needs Magic)
make test            # pytest and the layout, then signoff run on the three configurations at once, then the pending list
make model-mismatch  # the model at 8 mismatch samples at each corner (records, outside CI)
make model-records   # state peaks at full scale and 1 dB over it (records, outside CI)
make cell-records    # area, extracted net loads and pole shift of the seven drawn cells, and doc/plots/cells.png
make bringup         # the whole filter from a supply ramp at tt and ss_cold (about an hour a corner)
make datasheet-plots # the datasheet's plots from the last signoff run
```

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45, Icarus Verilog (`iverilog`, `vvp`) for the model, Magic and Netgen for the drawn
cells, and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in
`signoff/pending`, which CI prints. `make` installs the Python packages it imports (numpy,
matplotlib, gdstk, pytest) into `build/venv`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file: `ota`, `bias_ref`, `phase_gen`, `switches`, `cap_units`, `biquad_core`, six `biquad_*`, `sum_sh`, `haclin` |
| `benches/` | ngspice decks and command testbenches run by signoff, and the records' configurations (`records.toml`, `model_records.toml`, `crossings.toml`) |
| `layout/` | `biquad.py`, the gdstk script that draws any section from its netlists, `sum_sh.py`, which draws sum_sh, and `common.py`, the drawing that both share |
| `model/` | the real-number SystemVerilog model (`haclin.sv`) and its testbench, run in Icarus |
| `python/haclin/` | design scripts: ideal response, capacitor units, state-space model, gm/ID tables, OTA and switch sizing, measurements, bench helpers, the model's parameters and runs, the finger merge of extracted netlists, the drawn cells' records, plots, the datasheet's table |
| `signoff/` | `haclin.toml`, `haclin_biquad.toml` and `haclin_sum_sh.toml`, the locked limits and `pending` |
| `tests/` | pytest, with our own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet (`datasheet.rst`), design notes (`design.rst`), design review (`design_review.rst`), design failures (`failures.rst`), plots |
