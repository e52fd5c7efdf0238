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
| `benches/array_standby.sp`, `benches/column_read.sp`, `benches/macro_pattern.sp`, `benches/macro_power.sp` | `benches/decks.py` |
| `sizing/tables/*.csv` | `sizing/sweep.py` |

Edit the generator and run it with no argument to rewrite the committed files. `make generated` writes fresh copies under `build/generated`, and signoff's rebuilt check fails when they differ from the committed ones.

## While designing

Run one bench at one corner, which takes seconds for the bitcell and minutes for the column:

```
signoff sim signoff/tomkeep.toml column_read --corner slow_1p00V_m20C
```

Whole-macro runs take a long time; start them in the background and read the log. Every run leaves its deck, log and raw files under `build/signoff/`.

## Open items

`signoff/pending` lists every row that is not met yet and everything of the specification that is not built yet, a row each with its reason. A row under which nothing fails any more must be removed.
