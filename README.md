# junctionquad

junctionquad is a cell library for IHP SG13G2 that sends two binary ECL signals through one pad as one four-level signal and recovers them at the far pad. It follows Wu and Zhang, "Quaternary interface technique in ECL integrated circuits", rebuilt with the kit's npn13G2. The encoder QENC2 drives the line through the source termination QTERM, the decoder QDEC2 compares the received level against three references, QREF makes the bias and references for a group of links, and QTAP brings the 3.3 V supply from the pad ring to the cells. Release 1 is these central cells and the extracted encoder-to-decoder loop. Release 2 adds ECL cells in standard-cell rows and a routed block that uses them.

## Repository

| View | Where | Contents |
|---|---|---|
| Schematic and symbol | cells/CELL/CELL.sch, cells/CELL/CELL.sym | xschem 3.4 |
| Layout | cells/CELL/layout.py | KLayout Python script that places the kit's SG13_dev PCells and takes the row's rail heights from quad/layout.py |
| LEF | lef/CELL.lef | written from the GDS by quad/lefwriter.py and committed. Sign-off compares it with the rebuilt one |
| Benches | benches/ | ngspice decks (qref.sp, qterm.sp, headroom.sp) and the follower fixture follower.spice |
| Python | quad/ | the project's own code |
| Specification | spec/central.limits.toml | the locked limits, copied in and never edited |
| Sign-off | signoff/central.toml, signoff/pending | configuration and the list of open items |
| Tests | tests/ | pytest. tests/cases holds inputs the project writes, tests/fixtures files from elsewhere, tests/faults the deliberate-bug patches |
| Documents | doc/ | datasheet, design review, user guide |

Everything generated goes to build/, which is never committed.

## Building

Set PDK_ROOT to the folder that contains ihp-sg13g2, then run two commands on a fresh checkout:

```
make
make check
```

`make` rebuilds every cell from source. It writes the xschem netlists, the KLayout layouts and the LEF, extracts each cell with `signoff extract`, and runs the benches at every corner into spec/table.md. `make check` runs pytest, then `signoff run signoff/central.toml` whole, and then prints signoff/pending. It fails when sign-off ends in FAIL or ERROR, or when a test fails.

After a layout change, run `make update-lef` to copy the rebuilt LEF into lef/ and commit it. Sign-off fails while the committed and rebuilt LEF differ.

## Sign-off

`signoff` is a tool that the project needs but does not contain. It is installed on the project's machines. A whole run takes minutes and leaves its report in build/signoff/central/report.json.

| Last line | Meaning |
|---|---|
| SIGNOFF PASS | every check passed. Only this is signed off |
| SIGNOFF OPEN | everything that fails is listed in signoff/pending |
| SIGNOFF FAIL | a check failed that is not listed |
| SIGNOFF ERROR | the configuration cannot be read |

No release is cut while signoff/pending holds a row.

## Tools and kit

| Tool | Version on this machine | Used for |
|---|---|---|
| IHP SG13G2 open PDK | ihp-sg13g2 0.3.0, under $PDK_ROOT | xschemrc, KLayout tech (SG13_dev PCells, DRC deck), ngspice models (cornerHBT, cornerRES, cornerCAP, cornerMOSlv), sg13g2_io LEF for the pad width |
| xschem | 3.4.7 | schematics and netlists |
| KLayout | 0.30.8 | layout scripts |
| ngspice | 45 | benches |
| Magic | 8.3.629 | extraction, run by signoff |
| Netgen | 1.5.321 | LVS, run by signoff |
| Python | 3.11.7, with klayout 0.30.12, numpy 2.4.6 and pytest 9.2.0 | quad/ and tests |
| GNU make | 4.4.1 | the build |

You can check your own versions with `xschem --version`, `klayout -v`, `ngspice --version`, `magic -dnull -noconsole --version` and `python3 --version`. Every package that the plan names is served by the package registries that the project's machines reach. The EDA tools and the kit come with the machine.

## CI

CI runs .ci/run on a fresh clone. The script installs the apt and pip packages it uses and checks that the EDA tools and the kit are present. Because these come with the machine and not from a package registry, CI stops with a message naming the one that is missing. The script works with an empty HOME, creates $HOME/.xschem, and then calls `make check`.

## Hazards in the tools

- xschem exits without a netlist when HOME has no .xschem folder, or when ten or more copies start within one second. The Makefile creates the folder and runs xschem with `set undo_type memory`.
- KLayout needs the layout's technology_name set to sg13g2, and PCell parameters must be given as strings (for example '2u').
- Magic alone finds one emitter in an npn13G2, left unconnected. `signoff extract` mends this, so characterise only the netlists in build/extracted/.
- The flow's `make lvs` fails as installed. Sign-off runs LVS itself, so use `signoff run` or `signoff extract` instead.
- ngspice transmission lines give a wrong operating point beside the kit's pad netlist. The loop bench will therefore model the board trace as an LC ladder, and it fails when the two pads differ by more than 10 mV at time zero.
