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
uses it, the model's block runs included. The OTA is drawn inside the sections and sum_sh.
signoff labels the rows of `haclin.toml` "on the schematic", as that file is of kind models, but
its runs netlist the drawn cells extracted.

The CI run on df94c74 (`.ci/run` in a fresh clone with an empty HOME and `../shared` beside
it) passed (exit 0) in 34 min 54 s on 8 cores, with 262 min 60 s of user and 4 min 12 s of
system CPU time for its children. Its last lines for the five configurations:

```
SIGNOFF PASS haclin_sum_sh: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF OPEN haclin_biquad (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals
SIGNOFF PASS haclin_bias_ref: 5 passed; not applicable: lef, rebuilt, goals, faults
SIGNOFF PASS haclin_phase_gen: 5 passed; not applicable: lef, rebuilt, goals, faults
SIGNOFF PASS haclin: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

`.ci/run` on 8a4f94b, after which only the README and the pending list changed, passed again
the same way (exit 0) in 25 min 19 s on 8 cores, with 175 min 4 s of user and 3 min 36 s of
system CPU time for its children. The datasheet's rows written from that run equal those of
df94c74, and so does every figure in the table below.

`haclin.toml` met 39 of 39 rows at four corners with all nine cells extracted, the power-down
rows included, and caught 4 of 4 planted faults. `haclin_biquad.toml` is open on the settling of
the 9.17 and 12.5 kHz sections alone, which stay on `signoff/pending`; DRC, LVS and extraction
pass on every drawn cell in its configuration. No release sign-off (`--release`) was run on this
commit, since a release may not leave a pending row open.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | From |
|---|---|---|---|---|---|---|
| Gain at 10 kHz, whole filter, held samples (dB) | -0.5 +-1 at tt, +-1.5 at every corner | -0.8717 | -0.8008 | -0.7641 | -0.9728 | transistors, drawn cells extracted, `filter` |
| Model against transistors at 10 kHz (dB) | 0.5 or less (our own row 0.05) | 0.0068 | 0.0044 | 0.0235 | 0.0260 | `filter`, the model from the same presets |
| Passband ripple, worst of 8 samples (dB) | 2 or less | 1.1805 | 1.1786 | 1.1810 | 1.1817 | model, `model` |
| Least group delay, worst of 8 samples (us) | 260 or more | 263.38 | 263.42 | 263.38 | 263.34 | model, `model` |
| Greatest group delay, worst of 8 samples (us) | 340 or less | 335.15 | 335.15 | 335.20 | 335.15 | model, `model` |
| Stopband, worst of 8 samples (dB) | 36 or more (stretch 40) | 49.621 | 49.626 | 49.631 | 49.614 | model, `model` |
| Supply power (mW) | 1.4 or less at tt | 1.3455 | | | | transistors, `filter` |
| Output offset, untrimmed (mV) | reported | -12.268 | -9.006 | -6.939 | -19.127 | transistors, `filter` |
| OTA settling to 0.05%, 7.5 kHz section (ns) | 400 or less | 273.75 | 368.53 | 382.85 | 202.85 | extracted section into the drawn sum_sh, `settle` (`haclin_biquad.toml`) |
| OTA settling, slowest of the six sections (ns) | 400 or less | 334.46 | 415.01 | 419.42 | 265.48 | 9.17 kHz section, `settle_9k17` (pending) |
| OTA phase margin, worst loop (deg) | 55 or more | 66.81 | 69.37 | 64.88 | 63.87 | drawn cells extracted, `ota_loop` |
| sum_sh loop phase margin, both phases (deg) | 55 or more | 68.64 | 69.50 | 66.43 | 68.26 | extracted sum_sh, `sum_loop` |
| Bias start-up (us) | 50 or less | 4.31 | 4.94 | 6.54 | 4.08 | extracted bias_ref, `bias_start` |
| Output noise 6.67 to 13.33 kHz (uV rms) | 300 or less at tt and ss_hot (stretch 150) | 279.33 | 286.28 | | | estimate from `.noise` and kT/C, `noise` |
| Supply current in power-down, clk running (uA) | 1 or less (our own row) | 0.103 | 0.115 | 0.073 | 0.114 | whole filter, `power_down` |
| vout from vcm 10 us after pd rises (mV) | 10 or less (our own row) | 0.000 | 0.000 | 0.002 | 0.000 | whole filter, `power_down` |
| Bias within 1% after pd falls (us) | 50 or less (our own row) | 4.97 | 5.55 | 7.17 | 4.50 | drawn bias_ref, 13 OTAs, `bias_wake` |
| Least gap after pd falls anywhere in a period (ns) | 5 or more (our own row) | | 17.15 | | 7.18 | drawn phase_gen, `pd_gap` (`haclin_phase_gen.toml`) |
| Settling slack of the 9.17 kHz section at 1.09 MHz (ns) | 0 or more (our own row) | | | 17.47 | | extracted section, `settle_9k17` (`haclin_biquad.toml`) |
| Gain change from leakage droop at 272 kHz (dB) | 0.05 or less (our own row) | | 0.00000 | | | `droop` |
| Drawn cells: DRC, LVS, area (um2) | zero errors, matched; 90,000 a section, 100,000 for sum_sh, 15,000 for phase_gen, 12,000 for bias_ref | pass, pass; sections 71,997 to 87,650, sum_sh 82,923, phase_gen 11,172, bias_ref 5,758 | | | | the four cell configurations |

The 9.17 and 12.5 kHz sections miss 400 ns at ss_hot and ss_cold (419.4 and 412.3 ns at
ss_cold): in phi2 their output is tied through Cs to sum_sh's virtual ground and follows its
recovery. A third sum_sh OTA brought them under 400 ns but the power at tt to 1.434 mW, over its
row. Both rows stay on `signoff/pending` after three recorded attempts (`doc/failures.rst`).
Every other row of the specification is met at every corner it names. Of the stretch rows the
40 dB stopband is met (50.074 dB) and the 150 uV noise is missed (286.28 uV).

The planted faults and what caught them in that run: the start-up kick gate (`bias_startup`,
1000 us), the start-up kick left on in power-down (`pd_current`, 50.6 to 177.1 uA), the high
corrector summed on the wrong phase in the drawn sum_sh (`sum_tap_delay`, 4 samples late, the
whole run, and through the model `group_delay_min`, 218.06 us at ff_cold), one c_couple unit of a
section wired to c_freq (LVS) and one unit of sum_sh's 9.17 kHz Cs wired to the 10.83 kHz plate
(LVS). There is no synthesised logic in Haclin, so there is no logic bench and no logic fault.
The datasheet (`doc/datasheet.rst`) holds every row at every corner with its margin, its table
written by `make datasheet` from the same run.

Power-down costs nothing that matters in operation: against the CI run on 228cc7d, before
power-down, the 10 kHz gain at tt reads -0.8717 against -0.874 dB (0.0023 dB, our own limit
0.01 dB) and the power 1.3455 against 1.3425 mW (3.0 uW, our own limit 5 uW), in the CI run on
df94c74. This holds since bias_ref's vbp and vcp diodes were narrowed for their fingers; in the
CI run on a9a787f the fingers had cut the power by 72.7 uW (`doc/failures.rst`). Records outside
CI are in `doc/design.rst`: the power-down current at ff, 1.98 V and 85 C (5.90 uA), the
recovery from a long power-down (1574 us at tt and 1578 us at ss_cold against a 1.5 ms aim,
pending), both on the tree of 0d0e0b8, and the clock range (`make clock-range` on the tree of
66e7bd8), which holds from 272 kHz to 1.09 MHz and stops near 1.133 MHz, where the 9.17 kHz
section no longer settles within the shorter phase at ss_cold. At 272 kHz and ss_hot the whole
filter reads -0.7997 dB with the model within 0.0038 dB.

`signoff/pending` holds, besides the two settling rows, our own capacitor rounding target
(`units:rounding`: the error budget with every part taken against us gives a least delay of
259.74 us, although the model over every corner and sample gives 263.34 us), our own 40 dB
targets for the in-band rejection of vdd and vcm (`rejection:vdd_9k`, `rejection:vcm_9k`),
the recovery's 1.5 ms aim (`power_down:recovery`), and two parts not built yet: the six
sections' settling at the process skew (`skew`) and the whole filter drawn as one macro
(`macro`). Their locked limits (`haclin_skew.limits.toml`, `haclin_macro.limits.toml`) are
copied, and no configuration includes them yet. `ci:time` records that CI's CPU time (178.7
CPU-min on 8a4f94b) is over the 170 CPU-min budget, and that its job counts are set for 8 cores
rather than taken from `nproc`.

Run time. The whole filter at ff_cold is the longest bench: in the CI run on df94c74 its ngspice
took 1431 s at ff_cold and 572 to 678 s at the other corners. Alone, with nothing else on the
machine, it took 14 min 31 s on be367e5. The bench's time-out is 60 minutes. The CI run fell
from 62 min 13 s (a9a787f) to 34 min 54 s as `sum_taps` came to 4 periods and `section_taps` to
12, the tighter-tolerance settling run was kept in the 7.5 kHz deck only, the model's tap-arrival
runs were clocked by ideal phases, and `haclin.toml` took twelve runs at once, three cores for
each of its four faults (design notes and `doc/failures.rst`).

Supply and vcm rejection at tt (`make rejection`, gain from a 20 mV tone to vout read against the
vcm source, vin still or following vcm, every cell drawn and extracted) was run on the tree of
87da09a, and the model against the transistors across the band (`make tone-sweep`) on the tree
of ae17cc5:

| Record | 1 kHz | 7.5 kHz | 8.75 kHz | 9 kHz | 10 kHz | 11.25 kHz | 12.5 kHz | 50 kHz |
|---|---|---|---|---|---|---|---|---|
| vdd to vout (dB) | -35.1 | | | -27.8 | | | | -24.9 |
| vcm to vout - vcm, vin following (dB) | -44.4 | | | -10.4 | | | | -16.5 |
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
samples of every corner, from the CI run on df94c74 (`make datasheet-plots`). The second
holds the six sections and sum_sh side by side to scale, as `make cell-records` draws it.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | input | signal, around vcm; full scale 0.5 Vpp sine or 0.4 Vpp any waveform |
| vout | output | held output, valid at the end of phi2; needs a 5 pF load |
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
make clock-range     # settling at 1.09 and 1.14 MHz, droop and the model at 272 kHz and 1.09 MHz, the whole filter at 272 kHz (records)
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
