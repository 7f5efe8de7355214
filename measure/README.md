# Measurement scripts

A LISRF bench is an ngspice deck that saves its waveforms with `write NAME.raw vectors...` into its run folder. The scripts in this folder read that raw file after the run and print figures as `name = number` lines, which the sign-off tool judges against the limits. You normally call them from the `post` key of a bench in `signoff/lisrf.toml`. They start in the project root with `SIGNOFF_DIR` set to the run folder and `SIGNOFF_VDD` set to the corner's supply.

A raw file given as a bare file name (`energy.raw`) is looked up in `$SIGNOFF_DIR`. A path with a folder part is taken relative to the current folder. The supply used for thresholds is `--vdd` when given and `SIGNOFF_VDD` otherwise.

## Writing the raw file

Both the binary and the ASCII raw formats are read, for transient and DC plots with real data. The scripts here use the transient plot. Save only the vectors that the post command needs, for example:

```
write energy.raw v(clk) v(vdd) i(vdd) v(vclk) i(vclk)
```

Vector names are matched without regard to case. A node can be given as `clk` or `v(clk)`, and a source current as `i(vdd)` or `vdd#branch`. In a `post` command, use the spellings without parentheses (`clk`, `vdd#branch`) so that the shell needs no quoting.

## Read energy

`energy.py` integrates the power drawn from one or more supplies over a window of one clock period. The window opens at the K-th crossing (counted from 1) of the clock through VDD/2 in the chosen direction.

```
python3 measure/energy.py energy.raw --clock clk --edge fall --index 3 --period 100e-9 \
    --supply vdd#branch vdd 1 --supply vclk#branch vclk 0.0625
```

| option | meaning |
|---|---|
| `--clock NODE` | clock node that opens the window |
| `--edge rise` or `--edge fall` | direction of that crossing |
| `--index K` | which crossing, from 1 |
| `--period SECONDS` | window length |
| `--supply CURRENT VOLTAGE WEIGHT` | branch current of a source, the node it drives, and the share of its energy to count (0.0625 for one column of sixteen on a shared clock driver) |
| `--name NAME` | figure name, `energy_fj` by default |
| `--case NAME K` | a figure of its own over the window from the K-th crossing, summing the `--supply` and `--charge` options that follow it up to the next `--case` |
| `--worst NAME` | with `--case`, also the largest of the cases under NAME |
| `--vdd V` | supply for the clock threshold |

One run can meter several cycles. With `--case`, each case names its own figure and window, and `--index` and `--name` are not given. The two-read energy bench meters each port reading alone and both reading together, and prints the worst per-port figure as `energy_fj`:

```
python3 measure/energy.py energy2r.raw --clock clk --edge fall --period 100e-9 \
    --case energy_one_port_a_fj 2 --supply i(vcolumn) vdd_column 1 ... \
    --case energy_both_ports_fj 4 --supply i(vcolumn) vdd_column 0.5 ... --worst energy_fj
```

ngspice reports a branch current as flowing into the source's + terminal, so a supply that delivers current shows negative values. The energy of each supply is therefore taken as the negative integral of V times I. The integral is trapezoidal over the file's own time points, and the values at both window ends are interpolated. The result is printed in femtojoules.

## Read access and output hold

`access.py` measures the timing of the data output against the clock. Every threshold is VDD/2 except the wordline threshold, which is 10% of VDD.

```
python3 measure/access.py access.raw --clock clk --data q --precharge pre_b --wordline rwl3
```

| figure | measured as | worst |
|---|---|---|
| `access_ns` | clock fall to the first data rise in the same low phase | largest |
| `q_hold_ns` | clock rise to the next data fall, in cycles where the data is high at the rise | smallest |
| `overlap_ns` | time with PRE_B below VDD/2 while the wordline is above 10% of VDD | longest single span |

`overlap_ns` is printed only when you give both `--precharge` and `--wordline`. Give `--wordline` once for each selected wordline, and the longest overlap of any of them is printed. A value of 0 means that the two were never on together, which is a measured result. Time before the first clock edge is power-up and is not counted as overlap.

A cycle in which the data output does not rise is a read of 0 and is skipped. A data rise after the clock has risen again does not count as a read.

A bench that makes several runs of reads, on one or more data outputs, gives each run as `--case NAME DATA START END` in place of `--data`. The case holds the clock falls from START to END seconds, every one of which must raise DATA, and at least `--reads` of them. Its figure is its slowest read, or its last one with `--take last`. `access_ns` is then the worst case, and `q_hold_ns` the shortest hold of every data output that a case names.

```
python3 measure/access.py access2r.raw --clock clk --reads 4 --take last \
    --case access_a_both_ns qa 0 400e-9 --case access_a_held_ns qa 400e-9 800e-9 ... \
    --precharge pre_b --wordline rwla15 --wordline rwlb15
```

## Baseline comparison

`baseline.py` compares the LISRF column with the keeper-domino baseline column of the baseline bench. Both columns read a stored 1 in every cycle. Each column has its bitline supply (precharge and keeper) and the rest of the column on sources of their own. The energies are supply energies over one period from the `--index`-th falling clock edge, and the access time of each column is the worst read in the file, from the falling clock edge to its data output rising, both at VDD/2.

```
python3 measure/baseline.py baseline.raw --clock clk --index 3 --period 100e-9 \
    --lisrf i(vlisrf_bitline) vdd_lisrf_bitline q_lisrf --lisrf-column i(vlisrf) vdd_lisrf \
    --baseline i(vbaseline_bitline) vdd_baseline_bitline q_baseline \
    --baseline-column i(vbaseline) vdd_baseline
```

| figure | measured as |
|---|---|
| `energy_ratio` | LISRF bitline energy over the baseline's bitline energy |
| `lisrf_bitline_fj`, `baseline_bitline_fj` | each column's bitline supply energy in the window |
| `column_energy_ratio` | LISRF whole-column energy over the baseline's |
| `lisrf_energy_fj`, `baseline_energy_fj` | each column's two supplies together in the window |
| `lisrf_access_ns`, `baseline_access_ns` | worst clock fall to data rise of each column |
| `access_mismatch_pct` | baseline access time less the LISRF one, in percent of the LISRF one |

The script fails when a data output does not rise in the low clock phase that opens the window, because the window then holds no read of a 1, and when either supply of a column delivers no energy.

## Read energy in parts

`energy_parts.py` is a command bench of the crossings configuration, run on the schematic column only (`signoff sim crossings/lisrf.toml energy_parts --schematic`). It copies the cell netlist with 0 V ammeters in series with the precharge and keeper sources, the restore's header, its pull-down, its output and the Q_B inverter's source, runs the energy bench's deck on that copy, and splits energy_fj over the same window into `rbl_recharge_fj`, `keeper_fj`, `q_load_fj`, `restore_through_fj` (the pull-down while Q is held high), `restore_rest_fj`, `inverter_fj`, `cells_fj` and the PRE_B and REV_B shares. It also prints `v_low` and `held_pull_down_na`. It refuses an extracted column, whose devices cannot be told apart, and fails when Q does not rise in the window.

## Timed model

`model.py` is the command of the model bench, not a post command. It runs in the project root
with the variables that signoff gives a command bench, builds its decks in `$SIGNOFF_DIR` from
`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and the decks under bench/, measures the model's
parameters, runs the model in Icarus and prints the figures listed in doc/model.rst.

```
signoff sim signoff/lisrf.toml model --corner typical -j 1 --out build/sim/model-typical
```

Its measurements are functions of the same module:

| function | measured as |
|---|---|
| `wordline_delay` | clock fall to wordline rise, both at VDD/2, in the fourth low phase |
| `trip_point` | value of a sweep down from VDD at which the restore output first rises through VDD/2 |
| `column_read` | on the fourth read: restore delay, mean net bitline current from the wordline at VDD/2 to the trip point, and the precharge charge less its standing leakage over the swing |
| `devices_on` | every MOSFET of the column with a channel end on RBL, and the sign of its current |

`model2r.py` is the command of the two-read variant's model bench in `signoff/lisrf2r.toml`. It
runs the variant's access and energy decks as they stand, measures them with the options of
their own post commands, which it reads from that file, and adds these functions:

| function | measured as |
|---|---|
| `ramp_trip_point` | level of a slow downward ramp of the forced bitline at which the restore output first rises through VDD/2 |
| `last_read` | the last clock fall of a run of reads that the access bench names by its time span |
| `read_parameters` | one port's parameter set on one read, from `wordline_delay` and `column_read` |
| `slower_case` | of a port's two parameter sets, the one that the model's equation makes slower |

## Failures

A figure that cannot be measured is never printed as zero or estimated. The script prints a message on stderr, prints no figure at all, and exits with status 1 (status 2 for a wrong command line). This happens for:

- a missing, empty, truncated or garbled raw file, a wrong variable count, or data that is not finite
- a vector that is not in the file
- a clock with fewer edges than `--index` asks for, or a window that runs past the end of the data
- a file with no read (`access.py`), or no cycle with the data high at a rising clock edge
- a case of `access.py` with fewer clock falls than `--reads`, or a fall that does not raise its data output
- a case of `energy.py` with no supply, or a supply given before the first `--case`
- a data output that stays high through a whole precharge phase
- no supply voltage, when neither `--vdd` nor `SIGNOFF_VDD` is given

## Tests

The tests run with `python3 -m pytest -v tests` from the project root and need ngspice on the path, without the PDK. One test deck, `tests/cases/rc_step.sp`, charges 100 fF through 10 kohm from a 1.8 V pulse. The energy drawn while charging must be within 2% of C V^2 (324 fJ), and the 50% delay within 2% of R C ln 2 (0.693 ns). The other tests write synthetic raw files with exactly known crossings and energies, in both formats. They check each worst case with unequal cycles in both orders, the effect of an inverted clock, and the failures listed above.
