# biequad_trim

biequad_trim is a trimmed 400 MHz channel filter for the receiver of a body-worn medical patch. It
is a hard macro in IHP SG13G2 on the 1.2 V sg13_lv devices: a differential second-order
coupled-resonator bandpass made of two fully differential floating class-AB gyrator-C active
inductors joined by cap_cmim, with an input transconductor, a source-follower output buffer, a
constant-gm bias on rppd and two current DACs whose codes are pins. A Python program trims the
centre frequency and Q from the AC response in production.

```
  inp,inn                         C12 (cap_cmim, each side)
 100 ohm --> gm_in --> [ ai A ] ========================= [ ai B ] --> buf --> outp,outn (200 fF each)
                         |  ^                               |  ^
  f[5:0] --> dac_f ------+--|-------------------------------+  |
               | (copy)     |                                  |
  q[4:0] --> dac_q ---------+----------------------------------+
  bias (constant gm, rppd, start-up) --> dac_f, dac_q, gm_in, buf (and their dummies)
```

## Results

Every figure below comes from the schematic netlists (transistors, junction areas and estimated
wire loads), none yet from an extracted layout or from the model. Each names the run that made
it. The whole list of rows, with every corner and sample, is printed by `signoff run` and kept in
[doc/datasheet.rst](doc/datasheet.rst).

| Figure | Limit | Value | Run |
| --- | --- | --- | --- |
| Centre after trim, tt 1.2 V 27 C | 400 MHz +-1.5 % | 398.98 MHz (0.26 %) | trim bench, `signoff sim signoff/biequad_trim.toml trim --corner tt --samples 0` |
| -3 dB bandwidth after trim, tt | 16 to 24 MHz | 21.21 MHz | same run |
| Passband gain after trim, tt | 0 to 5 dB | 2.72 dB | same run |
| AC measurements per trim, tt | 14 or fewer (stretch) | 13 | same run |
| Centre and bandwidth after trim, ss 1.08 V 0 C | as above | 400.66 MHz, 22.03 MHz | trim bench, `--corner ss --samples 0` |
| Centre and bandwidth after trim, ff 1.32 V 0 C | as above | 401.21 MHz, 20.38 MHz | trim bench, `--corner ff --samples 0` |
| Centre drift, codes held | 4 % or less | 4.09 % (tt), 4.35 % (ss), missed | drift bench, `--corner tt` and `--corner ss --samples 0` |
| Power after trim, tt | 4 mW or less | 3.45 mW | power bench, sign-off run of `.ci/run` |
| Start-up, reference after a supply ramp | 0.95 to 1.05 | 1.000 at tt, ss and ff | startup bench, sign-off run of `.ci/run` |
| Dynamic range after trim | 38 dB or more | 20.5 to 22.4 dB, missed | dr bench, sign-off run of `.ci/run` |

Stability and the rows over mismatch are printed by `signoff run` and summarised in
[doc/datasheet.rst](doc/datasheet.rst).
The rows that are not met yet are listed with their best figure and reason in `signoff/pending`,
which CI prints.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, ngspice 45 (its shared library
`libngspice.so` as well), xschem, Python 3 with NumPy, GNU make and the `signoff` command. To
netlist the cells and trim the macro at the typical corner, run:

```
make trim
```

It prints each AC measurement as the search goes and ends with the codes, centre and bandwidth.
To run the unit tests (they need pytest, which `python3 -m pip install pytest` provides), run:

```
make test
```

`.ci/run` installs what it needs (pytest and the Debian packages), builds every netlist from the
schematics, runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Sign-off

`signoff` is a required tool, and it is the project's sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is
on the pending list in `signoff/pending`, so the macro is not signed off yet. The locked limits in
`signoff/biequad_trim.limits.toml` are a copy of the specification's and are never edited here.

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
| `xschem/` | leaf cells: `ai`, `gm_in`, `buf`, `bias`, `idac_unit` |
| `spice/` | levels above the leaves: `dac_f`, `dac_q`, `core`, `biequad_trim` |
| `trim/` | the production trim (`python3 -m trim`) |
| `benches/` | sign-off benches (`trim`, `drift`, `step`, `startup`, `dr`, `power`) and the `ai` block bench (`make ai-bench`) |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, plots and their generator |
