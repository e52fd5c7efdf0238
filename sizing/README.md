# Device sizing tables

We size the macro's transistors from three small tables of sg13_lv_nmos and sg13_lv_pmos data, taken from ngspice with the kit's corner models at the three corners below. The tables are generated, so they are rebuilt rather than edited.

| Corner | Model section | VDD (V) | Temperature (C) |
| --- | --- | --- | --- |
| typ_1p20V_27C | mos_tt | 1.2 | 27 |
| slow_1p00V_m20C | mos_ss | 1.0 | -20 |
| fast_1p32V_85C | mos_ff | 1.32 | 85 |

Every device is given source and drain diffusions with a 0.34 um extension, so as = ad = w * 0.34 um and ps = pd = 2 * (w + 0.34 um). PMOS voltages and currents are tabulated as magnitudes.

## Tables

| Table | Contents |
| --- | --- |
| `tables/gmid.csv` | W = 1 um devices at L = 0.13, 0.18, 0.26, 0.5 and 1.0 um, with VGS from 0 to VDD in 40 mV steps and VDS = VDD/2 |
| `tables/devices.csv` | on current, off current and capacitances for the W/L pairs used in the macro |
| `tables/fo4.csv` | FO4 delay of an L = 0.13 um inverter with wn = 0.3 um and wp = 0.6 or 0.9 um |

The gm/ID column is the derivative of ln(ID) taken on a 5 mV sweep. ID is the source current, so drain junction leakage does not enter the subthreshold slope.

| Column in `devices.csv` | Bias and method |
| --- | --- |
| `ion_ua` | drain current at \|VGS\| = \|VDS\| = VDD |
| `ioff_na` | drain current at VGS = 0 and \|VDS\| = VDD, including drain junction leakage |
| `cg_ff` | gate capacitance at \|VGS\| = VDD with drain, source and bulk on the rail, from the imaginary gate current of a 10 MHz AC run |
| `cd_ff` | drain capacitance of an off device at \|VDS\| = VDD/2 (junction plus gate overlap), from the same AC run |
| `cdb_ff` | drain-to-bulk part of `cd_ff`, from the AC current returned through the bulk terminal |

In the FO4 testbench every stage drives four gates, including the stage before the measured one, so the measured inverter sees a real FO4 input edge. Its four loads drive no further load. Delays are taken between the 50 % points of the input and output.

## Rebuilding

The tables are rebuilt from the repository root with `PDK_ROOT` set:

```
python3 sizing/sweep.py
```

Decks, logs and ngspice output go to `build/sizing` (`--run-dir` moves them) and the tables to `sizing/tables` (`--tables`). The script runs 15 decks, at most two at a time with one thread each, and takes about 10 s of wall time. It exits non-zero if an ngspice run fails, its output is missing or malformed, or a table would be empty.

The first line of every table is a comment starting with `#`. Readers skip it with `skip_header=1` in `numpy.genfromtxt` (with `names=True` it would otherwise take the comment as the header), or by dropping lines that start with `#` before handing the rest to `csv.DictReader`.

## Notes

- The nmos shows a reverse short-channel effect. At L = 0.13 um its off current is lower than at any longer length, so a longer nmos does not reduce leakage. The pmos behaves the usual way.
- Narrow devices carry more current per micron than wide ones (about 550 uA/um for a 0.15/0.13 nmos against 400 uA/um at W = 1 um, typical corner).
- A wider pmos does not speed up the FO4 inverter, because its own gate load grows with it. The wp = 0.9 um inverter is slower than the wp = 0.6 um one at every corner.
