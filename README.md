# ifdyn

Dynamic-logic QA for IHP SG13G2 cell libraries, proved on a library of wide fan-in domino cells that
abut sg13g2_stdcell. Built so far: the row template, ifdyn_sfld_or8_1 and ifdyn_dfd_or8_1 (GDS, LEF,
SPICE, CDL, Verilog). The plan's other cells, decks, Liberty and block stand in signoff/pending.

## Set-up

    make        # builds every view under build/ and runs signoff's drawn checks on it
    make test   # pytest, then the whole sign-off, then prints signoff/pending

Needs: the IHP SG13G2 kit at $PDK_ROOT, $PYTHON_EXE with the klayout module and pytest, ngspice, Magic
and netgen, and `signoff`, the project's sign-off command (`signoff help`). `make update` copies the
committed views (cells/, lef/) from a fresh build.

## Sign-off

`signoff run signoff/ifdyn.toml` judges the library. Only its last line SIGNOFF PASS is signed off;
SIGNOFF OPEN means every failing item has a row in signoff/pending.
