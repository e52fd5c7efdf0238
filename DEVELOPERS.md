# Working on Tomkeep

## The locked limits

The specification's corners and rows are in `signoff/tomkeep.limits.toml`, a copy of the locked file that only its owner can change. Refresh the copy from the shared folder beside the checkout and commit it:

```
rsync -rl --exclude pending ../shared/lock/ .
signoff lock
```

`signoff lock` compares the copy with the locked original. CI never reads the shared folder, since `signoff run` makes the same comparison where the folder is present.

## Generated files

| Files | Generator |
|---|---|
| `cells/tk_column.spice`, `cells/tk_array.spice`, `cells/tk_macro.spice` | `cells/levels.py` |
| `benches/array_standby.sp`, `benches/column_read.sp`, `benches/column_code7.sp`, `benches/read_order.sp`, `benches/read_spread.sp`, `benches/macro_pattern.sp` | `benches/decks.py` |
| `sizing/tables/*.csv` | `sizing/sweep.py` |
| `doc/img/tk_column.png` | `layout/plot.py` |
| `doc/crossings.md` | `benches/crossings.py` (`make crossings`, outside CI) |

Edit the generator and run it with no argument to rewrite the committed files. `make generated` writes fresh copies under `build/generated`, and signoff's rebuilt check fails when they differ from the committed ones.

## The drawn column

`make layout` writes `build/gds/tk_column.gds` from `layout/tk_column.py`; the GDS is never committed. `signoff/column.toml` holds the column to DRC, LVS and extraction, and every bench of `signoff/tomkeep.toml` that instantiates tk_column simulates its extraction. `signoff extract signoff/column.toml tk_column` writes the extracted netlist in seconds. After a change to the drawing, copy the per-column wire that the column_wire bench prints into `COLUMN_WIRE_FF` in `benches/decks.py` and into the RBL estimates of tk_sense_timer and tk_replica, and size the timer's MIM capacitor for 3.5 column loads again, since the column benches load the columns they leave out with it; the column_wire row fails when they drift by more than 5%. Drawn wire spends margin as well as passing DRC and LVS, so after a drawing change also run `macro_power` at typical (the transistor_current row, 160 uA) and `column_read` at slow (the read, against 5 ns and the architecture's 3.3 ns aim), and compare them with the README's figures.

## While designing

Run one bench at one corner, which takes seconds for the bitcell and minutes for the column:

```
signoff sim signoff/tomkeep.toml column_read --corner slow_1p00V_m20C
```

Whole-macro runs take a long time; start them in the background and read the log. Every run leaves its deck, log and raw files under `build/signoff/`.

## Open items

`signoff/pending` lists every row that is not met yet and everything of the specification that is not built yet, a row each with its reason. A row under which nothing fails any more must be removed.
