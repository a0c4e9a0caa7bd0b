# hub-regfile-slices

Hardened register-file slices for IHP SG13G2 (1.2 V core, sg13_lv devices): a DICE bit cell,
a plain reference cell, a read port, a word-line driver, taps, write driver, clock gate,
predecoder, DICE flip-flop and straps, and a Python generator that tiles them into a 16x8
one-write one-read macro, with a SET study on extracted netlists. The design is described in
the project's architecture (revision 2) and its design review; docs/review.md tracks each
review finding here.

## Set-up on a fresh machine

Two commands, from the project's root:

    make test      # the tests (pytest)
    make           # builds every view (GDS, LEF, docs) and runs sign-off

`make` ends with `signoff run signoff/rfslices.toml`. Only a last line **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which CI prints; that list holds every unmet figure and every part of the
brief not built yet, so no release is made while it holds a row.

## Tools the project needs

- `signoff`, the machine's sign-off command (drc, lvs, pex, lef, original, abutment,
  models, spec, rebuilt, goals, faults). The project writes no check that signoff makes.
- Magic 8.3 with the kit's tech files (device generation, via `magic -dnull -noconsole`).
- KLayout's Python module `klayout.db` (all drawing), Python 3.11, GNU make, pytest.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

`.ci/run` installs what it uses (pytest into build/venv) and runs both commands.

## Layout of the project

    template.toml         the template's numbers; docs/template.md is written from it
    rfslices/             Python package: template.py, devices.py (+ magic/devices.tcl),
                          layout.py, gdsio.py, slices/ (one module a slice), cells.py (the
                          cell lists), tiler.py, lef.py, kitedges.py, taps.py,
                          templatedoc.py, see/ (SET-study measurements: spacing.py)
    cells/CELL/CELL.cdl   hand-written schematics, apart from the layout
    lef/                  generated LEF abstracts (committed; `make update-views`)
    signoff/              rfslices.toml, the locked rfslices.limits.toml, pending
    tests/                pytest
    docs/                 template.md (generated), review.md

Built files (GDS, extracted netlists, signoff's reports) go to build/ and are never committed.
After a change to a generator, `make update-views` copies the rebuilt LEF and docs over the
committed ones; signoff's `rebuilt` check fails while they differ.
