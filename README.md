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
 pd ---> phase_gen (clk gated, released on a rising clk edge), bias_ref (every bias off),
         vout held at vcm by a switch
 bias_ref (self-biased, start-up) --> vbn vbp vcn vcp --> 14 OTAs
 vcm (vdd/2 from the chip's reference) --> OTA inputs and capacitor plates
```

## Results

Every leaf cell of the filter is drawn: the six sections, sum_sh, phase_gen and bias_ref
(`layout/biquad.py`, `layout/sum_sh.py`, `layout/phase_gen.py`, `layout/bias_ref.py`). Each is
simulated extracted (Magic, C only, each device's parallel fingers merged) in every bench that
uses it, the model's block runs included. The OTA is drawn inside the sections and sum_sh. signoff labels the rows of `haclin.toml` "on the schematic", as that file
is of kind models, but its runs netlist the drawn cells extracted.

The last CI run, on a9a787f (`.ci/run` in a fresh clone with an empty HOME and `../shared` beside
it), ended with exit 2 in 62 min 13 s, with 476 min 25 s of user and 5 min 22 s of system CPU time for
its children, against the aim of 40 minutes, so CI is red. `haclin.toml` ended `SIGNOFF FAIL`: the model bench stopped at ff_cold on mismatch sample 1, whose
tap-arrival run read the 7.5 kHz tap with the wrong sign and phase, so ripple, group delay and
stopband had no value there and the model fault could not be judged (cause not found), and
`pd_vout` read 0.002 mV, which signoff takes for a value without its unit unless the bench names it
as printed (named after the run, not run again). The three other planted faults were caught,
`pd_startup_kick` by `pd_current` (50.6 to 177.1 uA). Of the rest, `haclin_biquad.toml` ended `SIGNOFF OPEN` on its two
pending settling rows, and `haclin_sum_sh.toml`, `haclin_phase_gen.toml` and
`haclin_bias_ref.toml` passed. Its figures for power-down and the clock range, our own rows:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | From |
|---|---|---|---|---|---|---|
| Supply current in power-down, clk running (uA) | 1 or less | 0.104 | 0.115 | 0.073 | 0.114 | whole filter, `power_down` |
| vout from vcm 10 us after pd rises (mV) | 10 or less | 0.000 | 0.000 | 0.002 | 0.000 | whole filter, `power_down` |
| Bias within 1% after pd falls (us) | 50 or less | 4.92 | 5.55 | 7.16 | 4.53 | drawn bias_ref, 13 OTAs, `bias_wake` |
| Least gap after pd falls anywhere in a period (ns) | 5 or more | | 17.15 | | 7.18 | drawn phase_gen, `pd_gap` |
| Settling slack of the 9.17 kHz section at 1.09 MHz (ns) | 0 or more | | | 11.80 | | extracted section, `settle_9k17` |
| Gain change from leakage droop at 272 kHz (dB) | 0.05 or less | | 0.00001 | | | `droop` |
| Drawn phase_gen and bias_ref: DRC, LVS, area (um2) | zero errors, matched; 15,000 and 12,000 | pass, pass; 11,172 and 5,789 | | | | `haclin_phase_gen.toml`, `haclin_bias_ref.toml` |

In the same run the 10 kHz gain read -0.8661, -0.7930, -0.7592 and -0.9346 dB, the model within
0.0029 to 0.0245 dB of it, and the power at tt 1.2698 mW. Against the run on 228cc7d, before
power-down, the gain at tt moved by 0.008 dB, but the power by 72.7 uW, over our own 5 uW, and the
settling at ss_cold rose by 6 to 10 ns (9.17 kHz section 425.1 ns, 12.5 kHz 415.6 ns); the cause
is not isolated and stays on `signoff/pending`. Records outside CI are in `doc/design.rst`: the
power-down current at ff, 1.98 V and 85 C (5.90 uA), the recovery from a long power-down (1574 us
at tt and 1578 us at ss_cold against a 1.5 ms aim), and the clock range, which holds from 272 kHz
to 1.09 MHz and stops near 1.117 MHz, where the 9.17 kHz section no longer settles within the
shorter phase at ss_cold. The records at 272 kHz ran while the settling decks still lost their
first phi2, and must be run again.

Every figure below comes from the release sign-off of be367e5: `signoff run signoff/NAME.toml
--release` on the three configurations at once (`-j 5`, `2` and `1` on 8 cores) in a fresh clone
with `../shared` beside it, so that the lock was compared. Its last lines were:

```
SIGNOFF PASS haclin: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF FAIL haclin_biquad (not signed off): 5 passed; failed: spec; not applicable: lef, rebuilt, goals
SIGNOFF PASS haclin_sum_sh: 6 passed; not applicable: lef, rebuilt, goals
```

`haclin.toml` met 34 of 34 rows and caught 3 of 3 planted faults in 49.5 minutes. In
`haclin_biquad.toml` DRC, LVS and extraction pass on all seven drawn cells and the layout fault
is caught; its spec check fails only on the two settling rows of `signoff/pending`, which a
release may not leave open. `haclin_sum_sh.toml` passed every check. After be367e5 only the
docs, the plots, the `filter` bench's time-out (45 to 60 minutes) and the share of cores that
`make test` gives each configuration changed.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | From |
|---|---|---|---|---|---|---|
| Gain at 10 kHz, whole filter, held samples (dB) | -0.5 +-1 at tt, +-1.5 at every corner | -0.874 | -0.799 | -0.765 | -0.959 | transistors, drawn cells extracted, `filter` |
| Model against transistors at 10 kHz (dB) | 0.5 or less (our own row 0.05) | 0.0091 | 0.0040 | 0.0234 | 0.0101 | `filter`, the model from the same presets |
| Passband ripple, worst of 8 samples (dB) | 2 or less | 1.194 | 1.192 | 1.194 | 1.195 | model, `model` |
| Least group delay, worst of 8 samples (us) | 260 or more | 263.49 | 263.51 | 263.49 | 263.47 | model, `model` |
| Greatest group delay, worst of 8 samples (us) | 340 or less | 335.37 | 335.37 | 335.40 | 335.37 | model, `model` |
| Stopband, worst of 8 samples (dB) | 36 or more (stretch 40) | 50.10 | 50.10 | 50.11 | 50.10 | model, `model` |
| Supply power (mW) | 1.4 or less at tt | 1.3425 | | | | transistors, `filter` |
| Output offset, untrimmed (mV) | reported | -12.386 | -9.04 | -7.013 | -19.094 | transistors, `filter` |
| OTA settling to 0.05%, 7.5 kHz section (ns) | 400 or less | 276.7 | 367.2 | 380.7 | 205.2 | extracted section into the drawn sum_sh, `settle` |
| OTA settling, slowest of the six sections (ns) | 400 or less | 335.4 | 409.0 | 415.2 | 266.3 | 9.17 kHz section, `settle_9k17` (pending) |
| OTA phase margin, worst loop (deg) | 55 or more | 66.64 | 68.71 | 65.77 | 64.54 | drawn cells extracted, `ota_loop` |
| sum_sh loop phase margin, both phases (deg) | 55 or more | 68.53 | 68.95 | 67.26 | 68.77 | extracted sum_sh, `sum_loop` |
| Bias start-up (us) | 50 or less | 4.33 | 4.95 | 6.38 | 4.04 | schematic, `bias_start` |
| Output noise 6.67 to 13.33 kHz (uV rms) | 300 or less at tt and ss_hot (stretch 150) | 279.43 | 286.28 | | | estimate from `.noise` and kT/C, `noise` |
| Drawn cells: DRC, LVS, area (um2) | zero errors, matched; 90,000 a section, 100,000 for sum_sh | pass, pass; sections 71,997 to 87,650, sum_sh 82,923 | | | | `haclin_biquad.toml`, `haclin_sum_sh.toml` |

The settling of each section at every corner is in the datasheet. The 9.17 and 12.5 kHz
sections miss 400 ns at ss_hot and ss_cold (415.2 and 408.5 ns at ss_cold): in phi2 their output
is tied through Cs to sum_sh's virtual ground and follows its recovery. A third sum_sh OTA
brought them under 400 ns but the power at tt to 1.434 mW, over its row. Both rows stay on
`signoff/pending` after three recorded attempts (`doc/failures.rst`).

Every other row of the specification is met at every corner it names. Of the stretch rows the
40 dB stopband is met (50.07 dB) and the 150 uV noise is missed (286.28 uV). The planted faults
and what caught them: the start-up kick gate (`bias_startup`, 1000 us), the high corrector summed
on the wrong phase in the drawn sum_sh (`sum_tap_delay`, 10 samples late, and through the model
`group_delay_min`, 218.15 us at ff_cold), one c_couple unit of a section wired to c_freq (LVS)
and one unit of sum_sh's 9.17 kHz Cs wired to the 10.83 kHz plate (LVS). There is no
synthesised logic in Haclin, so there is no logic bench and no logic fault. The datasheet
(`doc/datasheet.rst`) holds every row at every corner with its margin, its table written by
`make datasheet` from the same run.

`signoff/pending` holds, besides the two settling rows, our own capacitor rounding target
(`units:rounding`: the error budget with every part taken against us gives a least delay of
259.74 us, although the model over every corner and sample gives 263.47 us), our own 40 dB
targets for the in-band rejection of vdd and vcm (`rejection:vdd_9k`, `rejection:vcm_9k`), the
cost of power-down in operation (`power_down:operation_cost`), the recovery's 1.5 ms aim
(`power_down:recovery`), our own rows at 272 kHz (`clock_range:own_rows_272k`) and the CI time
(`ci:time`).

Run time. The whole filter at ff_cold is the longest bench. Alone, with nothing else on the
machine, `signoff sim signoff/haclin.toml filter --corner ff_cold --samples 0` took 14 min 31 s
on be367e5 (803.7 s of ngspice). In the release sign-off above its ngspice run took 1082 s at
ff_cold and 424 to 436 s at the other corners. The bench's time-out is 60 minutes.

CI. `.ci/run` in a fresh clone of 228cc7d, with an empty HOME and `../shared` beside it, passed
(exit 0) in 38 min 55 s on 8 cores, with 293 min 32 s of user and 4 min 11 s of system CPU time
for its children. `haclin.toml` met 35 of 35 rows (the new `model_agreement_close` read 0.0091,
0.0040, 0.0234 and 0.0101 dB) and caught 3 of 3 planted faults, `haclin_sum_sh.toml` passed and
`haclin_biquad.toml` ended `SIGNOFF OPEN` on the two pending settling rows. Every other figure of
the three reports equals the release sign-off's, but `sum_tap_tolerance` (0.0008% against
0.0009%), since `sum_taps` now runs each section on its own. In that run the whole filter's
ngspice took 1181 s at ff_cold, and the planted faults 11 minutes. The side-by-side runs of
`section_taps`, `sum_taps` and the model's block runs took the run from about 42 minutes (the CI
run on ae17cc5, stopped in its faults) under 40, but raised the CPU time from 217 minutes, so
the margin is one minute. After 228cc7d only this README changed.

Supply and vcm rejection at tt (`make rejection`, gain from a 20 mV tone to vout read against the
vcm source, vin still or following vcm, every signal-path cell extracted) and the model against
the transistors across the band (`make tone-sweep`) were run on the tree of ae17cc5:

| Record | 1 kHz | 7.5 kHz | 8.75 kHz | 9 kHz | 10 kHz | 11.25 kHz | 12.5 kHz | 50 kHz |
|---|---|---|---|---|---|---|---|---|
| vdd to vout (dB) | -35.9 | | | -27.9 | | | | -24.9 |
| vcm to vout - vcm, vin following (dB) | -42.3 | | | -10.4 | | | | -16.6 |
| model less transistors (dB) | | 0.0275 | 0.0176 | | 0.0091 | 0.0162 | 0.0096 | |

Both rejections miss our own 40 dB target in band and are listed in `signoff/pending`. The vdd
path is the phase lines, which swing to vdd, so the switches' channel charge at the virtual
grounds follows the supply. vcm reaches the output mostly through the OTAs, by an effect not
found yet (`doc/design.rst`, Supply and vcm rejection).

Records that CI does not run are in `doc/design.rst`, each with the commit it ran on: the drawn
cells' areas, extracted net loads and pole shifts (`make cell-records`, on be367e5), and, from
before the other cells were drawn, the model at 8 mismatch samples a corner (`make
model-mismatch`), its state peaks at full scale and 1 dB over it (`make model-records`), the
whole filter brought up from a supply ramp (`make bringup`) and the crossings of the ranges
(`make crossings`). `make filter` and `make model` were each run once in a fresh clone of 171bdc4
with an empty HOME, as a new user would (design review, repairs).

![model response with mismatch](doc/plots/response_mismatch.png)

![the seven drawn cells](doc/plots/cells.png)

The first plot is the model's amplitude and group delay over the passband at the 8 mismatch
samples of every corner, from the release sign-off above (`make datasheet-plots`). The second
holds the six sections and sum_sh side by side to scale, as `make cell-records` draws it.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | input | signal, around vcm; full scale 0.5 Vpp sine or 0.4 Vpp any waveform |
| vout | output | held output, valid at the end of phi2; drives 5 pF |
| vcm | input | analog ground at vdd/2 |
| clk | input | 545 kHz clock, 50% duty; 272 kHz to 1.09 MHz with the response scaled |
| pd | input | power-down, high for power-down; vout is held at vcm |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

## Using the project

These commands do all the set-up on a fresh machine and run the work:

```
make filter          # the whole filter on transistors at tt, with the model beside it
make model           # the real-number model at tt, its parameters from its own block runs
make layout          # the nine drawn cells in build/gds/, and their merged extractions (needs Magic)
make test            # pytest and the layout, then signoff run on the five configurations at once, then the pending list
make model-mismatch  # the model at 8 mismatch samples at each corner (records, outside CI)
make model-records   # state peaks at full scale and 1 dB over it (records, outside CI)
make cell-records    # area, extracted net loads and pole shift of the seven drawn cells, and doc/plots/cells.png
make bringup         # the whole filter from a supply ramp at tt and ss_cold (about an hour a corner)
make tone-sweep      # five tones from 7.5 to 12.5 kHz on transistors against the model at tt (about 10 minutes)
make -j5 rejection   # tones on vdd and on vcm to vout, 2 ms of the whole filter at tt (about 40 minutes)
make clock-range     # settling at 1.09 MHz, droop and the model at 272 kHz and 1.09 MHz, the whole filter at 272 kHz (records)
make -j5 power-down-records  # recovery from a long power-down at tt and ss_cold, pd current at ff, 1.98 V, 85 C (records)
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
| `layout/` | `biquad.py`, the gdstk script that draws any section from its netlists, `sum_sh.py`, `phase_gen.py` and `bias_ref.py`, which draw those cells, and `common.py`, the drawing that they share |
| `model/` | the real-number SystemVerilog model (`haclin.sv`) and its testbench, run in Icarus |
| `python/haclin/` | design scripts: ideal response, capacitor units, state-space model, gm/ID tables, OTA and switch sizing, measurements, bench helpers, the model's parameters and runs, the finger merge of extracted netlists, the drawn cells' records, plots, the datasheet's table |
| `signoff/` | `haclin.toml`, `haclin_biquad.toml`, `haclin_sum_sh.toml`, `haclin_phase_gen.toml` and `haclin_bias_ref.toml`, the locked limits and `pending` |
| `tests/` | pytest, with our own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet (`datasheet.rst`), design notes (`design.rst`), design review (`design_review.rst`), design failures (`failures.rst`), plots |
