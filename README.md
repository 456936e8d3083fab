# biequad_trim

biequad_trim is a trimmed 400 MHz channel filter for the receiver of a body-worn medical patch. It
is a hard macro in IHP SG13G2 on the 1.2 V sg13_lv devices: a differential second-order
coupled-resonator bandpass made of two fully differential floating class-AB gyrator-C active
inductors joined by cap_cmim, with an input transconductor, a source-follower output buffer, a
constant-gm bias on rppd and two current DACs whose codes are pins. A Python program trims the
centre frequency and Q from the AC response in production, and a Verilog-A model of the active
inductor, fitted per corner from the drawn core, stands in for the resonators in the records that
are too long for CI.

```
  inp,inn                         C12 (cap_cmim, each side)
 100 ohm --> gm_in --> [ ai A ] ========================= [ ai B ] --> buf --> outp,outn (200 fF each)
               ^         |  ^                               |  ^
               | (copies)|  |                               |  |
  f[5:0] --> dac_f ------+--|-------------------------------+  |
               | (copy)     |                                  |
  q[4:0] --> dac_q ---------+----------------------------------+
  bias (constant gm, rppd, start-up) --> dac_f, dac_q, buf (and its dummy)
```

Each resonator carries, at every node, the gyrator's class-AB pairs (split gates coupled through
cap_cmim), a self pair and a cross pair of the same kind for the common-mode conductance, and a
Q cross pair fed by the Q DAC. A slow loop per port (`cm_amp`) holds the node DC level at vdd/2.
One bias cell, `ai_bias`, drawn on the axis between the two resonators, holds the masters of both:
their mismatch moves A and B alike, so the centre code takes it out. A slow loop holds the drain of
each gyrator master at vref, where its copies' drains sit, so that the copies' current does not
follow the supply through their drain conductance. The input transconductor takes a copy of
the centre DAC's current into fingers of the gyrator's own kind, so that the passband gain is a
ratio of like transconductances and does not follow the centre code.

## Results

The resonator core (both resonators, their shared bias cell and C12) is drawn, and the macro rows
simulate its extraction (C only) with the other blocks as schematic netlists. Every figure below
names its source and the run that made it: the sign-off run of `.ci/run` in a clean clone of
revision 47a59a5 with an empty HOME (3659 s on 8 cores), which ended biequad_trim `SIGNOFF OPEN`
(every failure on the pending list) and core `SIGNOFF PASS`. The whole list of rows, with every
corner and sample, is printed by `signoff run` and kept in [doc/datasheet.rst](doc/datasheet.rst).

| Figure | Limit | Value | Source | Run |
| --- | --- | --- | --- | --- |
| Centre after trim, nominal, tt / ss / ff | 400 MHz +-1.5 % | 0.10 % / 0.23 % / 0.45 % | extracted core | `signoff run signoff/biequad_trim.toml` in `.ci/run` |
| Centre after trim at 1.2 V and 27 C, 20 mismatch samples per corner | every sample | 60 of 60 within 0.49 % | extracted core | same run |
| -3 dB bandwidth after a trim at the corner's own supply and temperature, 20 samples per corner | 16 to 24 MHz | 60 of 60 within 17.2 to 22.4 MHz | extracted core | same run |
| Yield at ss, 1.08 V, 0 and 70 C | 90 % | 100 % at 0 C, 90 % at 70 C (two samples trim to 24.0 and 24.4 MHz) | extracted core | same run |
| Centre drift, codes held from 1.2 V and 27 C, nominal sample | 4 % or less | 2.87 % (tt), 3.41 % (ss), 3.08 % (ff); the passband is not held (below the table) | extracted core | same run |
| Step at Q code 31, nominal, tt / ss / ff | late/early 0.5 or less | 0.056 / 0.060 / 0.193 | extracted core | same run |
| Step at Q code 31, ss, 0 and 70 C, 20 samples | late/early 0.5 or less | 40 of 40 decay, 0.028 to 0.440 | extracted core | same run |
| Dynamic range | 38 dB or more | 25.2 dB (tt), 25.0 dB (ss), 25.4 dB (ff), 25.3 dB (ss) and 26.0 dB (ff) at 70 C: missed, out of reach at 4 mW | extracted core | same run |
| Power after trim, tt | 4 mW or less | 3.53 mW | extracted core | same run |
| Start-up, reference after a supply ramp | 0.95 to 1.05 | 1.000 at tt, ss and ff | extracted core | same run |
| Common-mode loop, phase margin and crossover | 60 deg or more, under 1 MHz | 108.7 to 111.3 deg, 0.38 to 0.81 MHz | schematic | same run |
| Master drain loops, phase margin | 60 deg or more | 86.4 to 89.4 deg (NMOS), 81.9 to 102.6 deg (PMOS) | schematic | same run |
| Centre code 0 at ff, 1.32 V, 0 C / code 63 at ss, 1.08 V, 70 C, 20 samples | -3 % or lower / +3 % or higher | -19.4 to -3.6 % / +1.8 to +13.6 %: code 63 missed in 3 samples | extracted core | same run |
| Core A/B centre difference at code 32, nominal / 20 samples | 0.5 % / 0.9 % | 0.030 % / 0.87 % | extracted core | `signoff run signoff/core.toml` in `.ci/run` |
| AC measurements per trim | 14 or fewer (stretch) | 11 to 12 | extracted core | `signoff run signoff/biequad_trim.toml` |
| Model against transistors, centre at every code the trim visits, tt / ss / ff | 2 % or less | 0.62 % / 1.40 % / 0.99 % | model and extracted core | same run |
| Planted faults | caught | startup_open by the start-up row, dac_bits_swapped by the model row, c12_half by LVS | | same runs |

The bandwidth row holds for a trim made at the supply and temperature of use. With the codes held
from a trim at 1.2 V and 27 C, the passband of many tt and ss parts collapses at 1.32 V and 0 C to
a single peak a few MHz wide, well above the trimmed gain (13 of 21 tt parts and 19 of 21 ss
parts), and three of ss seeds 1 to 4 drift beyond 4 % (up to 6.23 %). At 1.32 V and 0 C some tt
and ss mismatch samples also oscillate at Q code 31 with centre code 0 (seeds 3, 7, 11 and 12 at
both). These figures come from runs made outside CI on the extracted core of revision f62825b, and
the datasheet gives them in its sections "Trimming" and "Results with the Q reference at 42
fingers".

Over the 163 trims of the sign-off run the gain referred to critical coupling spans -2.54 to 0.66 dB, which
the trim's window of -3.05 to 1.2 dB holds with 0.5 dB each side. The rows that are not met yet are listed with their
best figure and reason in `signoff/pending`, which CI prints. The records on the model
(`make records`) are in `doc/records/`; they were made on the second cut.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, ngspice 45 (its shared library
`libngspice.so` as well), xschem, Magic, OpenVAF, KLayout's Python module (in `$PYTHON_EXE`),
Python 3 with NumPy, GNU make and the `signoff` command. To trim the macro at the typical corner,
run:

```
make trim
```

It netlists the cells, draws the core and extracts it where they are missing or older than their
sources, and trims the macro with the extracted core at tt, 1.2 V and 27 C. It prints each AC
measurement as the search goes, then the fit of the trimmed response to a coupled pair (r = 1/(kQ)
and the gain referred to critical coupling), and ends with the codes, centre, bandwidth and
referred gain. In a clean clone it takes about a minute on one core.

To draw the core and extract it alone, run `make layout` and `make extracted`. `make model`
compiles the Verilog-A model into `build/model/ai.osdi`. `make records` fits the model at tt, ss and
ff and writes the long records on it into `doc/records/` (about an hour on 3 cores). `make plots`
redraws the datasheet plots in `doc/` from `signoff sim` runs and needs matplotlib
(`python3 -m pip install matplotlib`).

`make ai-ledger` prints the loss ledger of resonator A of the extracted core over ten seeded
mismatch samples at one corner. At the trimmed codes it gives each loss term per node at f0 with its
sigma, the A/B difference, the node levels and a common-mode step. At Q code 31 and centre codes 0,
63 and the trimmed one it gives 1/Q (mean, sigma, lowest and highest), the drain and Q pair terms,
the A/B difference of the macro loads at f0, the coupling factor k and where the mean lies in the
window, which runs from 0.0023 f0/f (stability) to 1.8 k (under-coupled at r = 1.8). You give the
trimmed codes of the point in `CODES`, and `TEMP` and `VDD` where they are not the corner's. With
`TEMPS` each seed's run covers every temperature, `CODES` takes one pair per temperature, and the
ledger adds each term's change between them. For example:

```
make ai-ledger CODES=22,24
make ai-ledger CORNER=ss TEMPS=0,70 CODES=40,23:44,31
make ai-ledger CORNER=ff CODES=12,18
make ai-ledger CORNER=ff VDD=1.2 TEMP=27 CODES=11,30
make ai-ledger-window
```

Each run writes into `build/ledger_CORNER` (`build/ledger_CORNER_VDD` where `VDD` is given), and
`make ai-ledger-window` adds up the window at Q code 31 over every run there: five sigma, the
spread of the mean over the points and centre codes, and the A/B load difference, against the
narrowest window. It refuses runs of different or uncommitted revisions. With `JOBS=2` and the
four runs sharing six cores, one seed's run took 57 to 86 s at tt, 75 to 95 s at ff and 1.32 V, 62
to 104 s at ff and 1.2 V, and 123 to 176 s at ss with both temperatures, so ten seeds took 6, 7.5, 7
and 12.5 minutes.

With `--port2-current` (in A) the ledger drives a DC current into p2 of resonator A and out of
n2, so that a run with it and one without show how much a port offset moves 1/Q; such a run
writes no window file.

`make q-track-bench` measures `q_track`, a loop that would hold the Q pairs' gm at a multiple of
a gyrator replica's drain conductance, on its own with the real bias and DACs: the held ratio at
the three corners, 0 and 70 C, 1.08 to 1.32 V and centre codes 0 and 63, its spread over twenty
seeds at tt, both loops' phase margins and a start from a supply ramp. It took 9 minutes on one
core. The cell is not in the macro, since its read-out's offset moves the ratio far more than the
Q window allows (`doc/failures.rst`, section "Replica loop for the Q reference").

To run the unit tests (they need pytest, which `python3 -m pip install pytest` provides), run:

```
make test
```

`.ci/run` installs what it needs (pytest and the Debian packages), builds every netlist from the
schematics, compiles the model, draws the core, runs `make test` and then `signoff run` on every
configuration in `signoff/`.

## Sign-off

`signoff` is a required tool, and it is the project's sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is
on the pending list in `signoff/pending`, so the macro is not signed off yet. The locked limits in
`signoff/biequad_trim.limits.toml` are a copy of the specification's and are never edited here.
`signoff/core.toml` judges the drawn core: DRC, LVS, extraction and one row on the core alone.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential input, AC-coupled inside, for a 100 ohm source |
| outp, outn | output | differential output, source followers near mid-supply, 200 fF load per side |
| f0 to f5 | input | centre code, static CMOS levels (f5 is the most significant bit) |
| q0 to q4 | input | Q code, static CMOS levels (q4 is the most significant bit) |

## Layout of the project

| Folder | Contents |
| --- | --- |
| `xschem/` | leaf cells: `ai` (with its two `cm_amp`), `ai_bias` (with two more), `cm_amp`, `gm_in`, `buf`, `bias`, `idac_unit`; `q_track`, a Q reference loop measured on its own and not in the macro (`make q-track-bench`) |
| `spice/` | levels above the leaves: `dac_f`, `dac_q`, `core`, `biequad_trim` |
| `layout/` | the Magic script that draws the core, and its GDS fix-up and plot |
| `model/` | the Verilog-A model of `ai` |
| `trim/` | the production trim (`python3 -m trim`) |
| `benches/` | sign-off benches (`trim`, `drift`, `range`, `step`, `startup`, `dr`, `power`, `cm_loop` with the two master loops, `model`, `core_ab`), the records on the model (`make records`), the `ai` block bench (`make ai-bench`) with its loss ledger over seeded samples (`make ai-ledger`) and the crossings run (`make crossings`), and the `q_track` bench (`make q-track-bench`) |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, corner crossings, records on the model, plots and their generator |
