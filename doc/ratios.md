# Reachable conversion ratios

`dartpump ratios --caps K` finds every conversion ratio M that a two-phase network of K floating capacitors can reach, and compares it with the published table of feasible ratios (the overview of fully integrated switching power converters, Section 2.1, Table 1). The scope is the table's: positive ratios, step-up ratios and the ratio 1 included.

## Method

- A single-phase pattern splits the 2K capacitor terminals into nodes. Each node is VIN, VOUT or VSS, each at most once, or an unnamed internal node. Each capacitor's top and bottom are kept apart, and so are the capacitors.
- Each pattern is reduced to the linear constraints that it puts on the capacitor voltages v1 to vK and on M, with VIN = 1 and VSS = 0, by eliminating the internal potentials in exact fractions. The reduced row echelon form of these constraints is the pattern's constraint space.
- A pattern in which a capacitor floats is dropped. A capacitor floats when no constraint mentions its voltage, which happens exactly when no loop in that phase can carry its charge.
- Duplicate spaces are removed. Relabelling and turning over the capacitors maps spaces onto spaces and keeps every ratio, so one space of each class is intersected with every space.
- A pair counts when M is set uniquely and is positive. A pair in which some capacitor is shorted in both phases gives no ratio. Floating-point matrix ranks pick the pairs where M can be unique, and each of those is solved in exact fractions.

## Counts for one and two capacitors

| K | Patterns | With no floating capacitor | Distinct spaces | Classes | Pairs |
|---|---|---|---|---|---|
| 1 | 17 | 10 | 7 | 4 | 28 |
| 2 | 372 | 139 | 63 | 14 | 882 |

The pattern count is the sum, over the set partitions of the 2K terminals into m nodes, of the ways to name the nodes. With j of the m nodes named, there are C(m, j) times 3!/(3 - j)! ways. For K = 1, the two terminals share one node in 4 ways (VIN, VOUT, VSS or internal) or sit on two nodes in 13 ways (16 less the 3 that name both nodes alike), 17 in all. For K = 2 the four terminals form 1, 7, 6 and 1 partitions into 1, 2, 3 and 4 nodes, named in 4, 13, 34 and 73 ways, which gives 372. The same sum gives 10481 and 372939 for K of 3 and 4.

`test_counts` holds these figures, so that a change in the enumeration shows. `test_one_capacitor_against_table` and `test_two_capacitors_against_table` hold the ratios against the table as `tools/extract_ratios.py` copied it into `tests/fixtures/published_ratios.txt`.

## Recorded run for three and four capacitors

The runs below were made outside CI with `python3 -m dartpump ratios --caps 3 --fixture tests/fixtures/published_ratios.txt`, and the same with `--caps 4`, on this machine, one after the other.

- Three capacitors: 19 ratios in 3.5 s, exactly the table's row.
- Four capacitors: 43 ratios in 236 s. The table's row for four capacitors cannot be read. The extraction wrapped the whole cell in one `\frac{...}{...}{...}` over three lines, and the parser refuses it. No comparison with the table is made for four capacitors.
- A one-off comparison outside the project took the wrapper off the cell (the leading `$\frac{` and the closing `}$`), joined the three lists and parsed them. They hold 43 distinct values, the same as the run found. No test makes this comparison, because the parser refuses the row as it stands.

An earlier run of the same enumeration for four capacitors, with every pair solved in exact fractions and no floating-point screen, found the same counts and the same 43 ratios in 607 s.

```
floating capacitors: 3
single-phase patterns: 10481
patterns with no floating capacitor: 2735
distinct constraint spaces: 789
classes under relabelling and flipping the capacitors: 45
pairs intersected: 35505
run time: 3.48 s

ratios found (19): 1/5 1/4 1/3 2/5 1/2 3/5 2/3 3/4 4/5 1 5/4 4/3 3/2 5/3 2 5/2 3 4 5
published row (19): 1/5 1/4 1/3 2/5 1/2 3/5 2/3 3/4 4/5 1 5/4 4/3 3/2 5/3 2 5/2 3 4 5
found and not published: none
published and not found: none

example networks:
  1/5: phase 1 C1 n1-VIN, C2 n1-VOUT, C3 VOUT-VSS; phase 2 C1 VSS-n1, C2 n1-VSS, C3 n1-VOUT
  1/4: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT; phase 2 C1 VSS-VOUT, C2 VOUT-VSS, C3 VOUT-VSS
  1/3: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT; phase 2 C1 n1-VOUT, C2 n1-VSS, C3 VOUT-VSS
  2/5: phase 1 C1 n1-VIN, C2 n1-VOUT, C3 VOUT-VSS; phase 2 C1 VSS-n1, C2 n1-VIN, C3 n1-VOUT
  1/2: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT; phase 2 C1 n1-VOUT, C2 n1-n2, C3 n2-VSS
  3/5: phase 1 C1 n1-VIN, C2 n1-VOUT, C3 VOUT-VIN; phase 2 C1 VSS-n1, C2 n1-VSS, C3 n1-VOUT
  2/3: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT; phase 2 C1 n1-VOUT, C2 n1-VSS, C3 VOUT-VIN
  3/4: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT; phase 2 C1 VSS-VOUT, C2 VOUT-VIN, C3 VOUT-VIN
  4/5: phase 1 C1 n1-VIN, C2 n1-VOUT, C3 VOUT-VIN; phase 2 C1 VSS-n1, C2 n1-VIN, C3 n1-VOUT
  1: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT; phase 2 C1 n1-n2, C2 n1-n3, C3 n3-n2
  5/4: phase 1 C1 n1-VIN, C2 n1-VOUT, C3 VOUT-VIN; phase 2 C1 n1-VSS, C2 VOUT-n1, C3 VIN-n1
  4/3: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT; phase 2 C1 VIN-VSS, C2 VOUT-VIN, C3 VOUT-VIN
  3/2: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT; phase 2 C1 n1-VSS, C2 n1-VIN, C3 VOUT-VIN
  5/3: phase 1 C1 n1-VIN, C2 n1-VOUT, C3 VOUT-VIN; phase 2 C1 VIN-n1, C2 n1-VIN, C3 n1-VSS
  2: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT; phase 2 C1 n1-VSS, C2 n1-n2, C3 n2-VIN
  5/2: phase 1 C1 n1-VIN, C2 n1-VOUT, C3 VSS-VIN; phase 2 C1 n1-VSS, C2 VOUT-n1, C3 VIN-n1
  3: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT; phase 2 C1 n1-VSS, C2 n1-VIN, C3 VSS-VIN
  4: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT; phase 2 C1 VIN-VSS, C2 VSS-VIN, C3 VSS-VIN
  5: phase 1 C1 n1-VIN, C2 n1-VOUT, C3 VSS-VIN; phase 2 C1 VIN-n1, C2 n1-VIN, C3 n1-VSS
```

```
floating capacitors: 4
single-phase patterns: 372939
patterns with no floating capacitor: 73684
distinct constraint spaces: 13825
classes under relabelling and flipping the capacitors: 145
pairs intersected: 2004625
run time: 236.20 s

ratios found (43): 1/8 1/7 1/6 1/5 1/4 2/7 1/3 3/8 2/5 3/7 1/2 4/7 3/5 5/8 2/3 5/7 3/4 4/5 5/6 6/7 7/8 1 8/7 7/6 6/5 5/4 4/3 7/5 3/2 8/5 5/3 7/4 2 7/3 5/2 8/3 3 7/2 4 5 6 7 8
published row: tests/fixtures/published_ratios.txt:7: the row for 4 capacitors cannot be read: cannot read '\\frac{1/8'

example networks:
  1/8: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VSS, C4 n2-VOUT; phase 2 C1 VSS-n1, C2 n1-VSS, C3 n1-VOUT, C4 VOUT-VSS
  1/7: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VOUT-VSS; phase 2 C1 VSS-n1, C2 n1-VSS, C3 n1-VSS, C4 n1-VOUT
  1/6: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VOUT-VSS; phase 2 C1 VSS-VOUT, C2 VOUT-n1, C3 VOUT-n1, C4 VSS-n1
  1/5: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 VSS-VOUT, C2 VOUT-VSS, C3 VOUT-VSS, C4 VOUT-VSS
  1/4: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 n1-VOUT, C2 n1-VSS, C3 VOUT-VSS, C4 VOUT-VSS
  2/7: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VOUT-VSS; phase 2 C1 VSS-n1, C2 n1-VIN, C3 n1-VSS, C4 n1-VOUT
  1/3: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 n1-VOUT, C2 n1-n2, C3 n2-VSS, C4 VOUT-VSS
  3/8: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VIN, C4 n2-VOUT; phase 2 C1 VSS-n1, C2 n1-VSS, C3 n1-VOUT, C4 VOUT-VSS
  2/5: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 VSS-VOUT, C2 VOUT-VIN, C3 VOUT-VSS, C4 VOUT-VSS
  3/7: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VOUT-VSS; phase 2 C1 VSS-n1, C2 n1-VIN, C3 n1-VIN, C4 n1-VOUT
  1/2: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 n1-VOUT, C2 n1-n2, C3 n2-n3, C4 n3-VSS
  4/7: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VOUT-VIN; phase 2 C1 VSS-n1, C2 n1-VSS, C3 n1-VSS, C4 n1-VOUT
  3/5: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 VSS-VOUT, C2 VOUT-VIN, C3 VOUT-VIN, C4 VOUT-VSS
  5/8: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VIN, C4 n2-VOUT; phase 2 C1 VIN-n1, C2 n1-VIN, C3 n1-VOUT, C4 VOUT-VSS
  2/3: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 n1-VOUT, C2 n1-n2, C3 n2-VSS, C4 VOUT-VIN
  5/7: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VOUT-VIN; phase 2 C1 VSS-n1, C2 n1-VIN, C3 n1-VSS, C4 n1-VOUT
  3/4: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 n1-VOUT, C2 n1-VSS, C3 VOUT-VIN, C4 VOUT-VIN
  4/5: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 VSS-VOUT, C2 VOUT-VIN, C3 VOUT-VIN, C4 VOUT-VIN
  5/6: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VOUT-VIN; phase 2 C1 VSS-VOUT, C2 VOUT-n1, C3 VOUT-n1, C4 VIN-n1
  6/7: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VOUT-VIN; phase 2 C1 VSS-n1, C2 n1-VIN, C3 n1-VIN, C4 n1-VOUT
  7/8: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VIN, C4 n2-VOUT; phase 2 C1 VSS-n1, C2 n1-VIN, C3 n1-VOUT, C4 VOUT-VIN
  1: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 n1-n2, C2 n1-n3, C3 n3-n4, C4 n4-n2
  8/7: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VIN, C4 n2-VOUT; phase 2 C1 n1-VSS, C2 VOUT-n1, C3 VIN-n1, C4 VOUT-VIN
  7/6: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VOUT-VIN; phase 2 C1 n1-VSS, C2 VOUT-n1, C3 VOUT-n1, C4 VIN-n1
  6/5: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VOUT-VIN; phase 2 C1 VIN-VSS, C2 n1-VIN, C3 n1-VIN, C4 n1-VOUT
  5/4: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 VIN-VSS, C2 VOUT-VIN, C3 VOUT-VIN, C4 VOUT-VIN
  4/3: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 n1-VSS, C2 n1-VIN, C3 VOUT-VIN, C4 VOUT-VIN
  7/5: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VOUT-VIN; phase 2 C1 n1-VSS, C2 VOUT-n1, C3 VSS-n1, C4 VIN-n1
  3/2: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 n1-VSS, C2 n1-n2, C3 n2-VIN, C4 VOUT-VIN
  8/5: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VIN, C4 n2-VOUT; phase 2 C1 VIN-n1, C2 n1-VIN, C3 n1-VOUT, C4 VSS-VIN
  5/3: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 VIN-VSS, C2 VOUT-VIN, C3 VOUT-VIN, C4 VSS-VIN
  7/4: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VOUT-VIN; phase 2 C1 VIN-n1, C2 n1-VIN, C3 n1-VIN, C4 n1-VSS
  2: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 n1-VSS, C2 n1-n2, C3 n2-n3, C4 n3-VIN
  7/3: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VSS-VIN; phase 2 C1 n1-VSS, C2 VOUT-n1, C3 VOUT-n1, C4 VIN-n1
  5/2: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 VIN-VSS, C2 VOUT-VIN, C3 VSS-VIN, C4 VSS-VIN
  8/3: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VIN, C4 n2-VOUT; phase 2 C1 VIN-n1, C2 n1-VIN, C3 n1-VSS, C4 VSS-VIN
  3: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 n1-VSS, C2 n1-n2, C3 n2-VIN, C4 VSS-VIN
  7/2: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VSS-VIN; phase 2 C1 n1-VSS, C2 VOUT-n1, C3 VSS-n1, C4 VIN-n1
  4: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 n1-VSS, C2 n1-VIN, C3 VSS-VIN, C4 VSS-VIN
  5: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-n3, C4 n3-VOUT; phase 2 C1 VIN-VSS, C2 VSS-VIN, C3 VSS-VIN, C4 VSS-VIN
  6: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VSS-VIN; phase 2 C1 VIN-VSS, C2 VSS-n1, C3 VSS-n1, C4 VIN-n1
  7: phase 1 C1 n1-VIN, C2 n1-n2, C3 n2-VOUT, C4 VSS-VIN; phase 2 C1 VIN-n1, C2 n1-VIN, C3 n1-VIN, C4 n1-VSS
  8: phase 1 C1 n1-n2, C2 n1-VOUT, C3 VSS-n2, C4 VIN-n2; phase 2 C1 VIN-n1, C2 n1-VIN, C3 n1-VSS, C4 VSS-VIN
```

## Limit of four capacitors

`dartpump ratios` refuses more than four capacitors with one line and status 1. Four took 236 s for 372939 patterns. The same sum gives 16360786 patterns for five, 44 times as many. Scaled by the pattern count alone, five would take about three hours, and the pairs grow faster still. Nine, the case that ran without end before the limit, give about 3.3e14 patterns.

A run that takes more than 5 s prints a line on stderr every 5 s, with the count of patterns reduced and then the count of classes intersected, so that the result on stdout stays clean.

## Run time for two capacitors

`python3 tools/benchmark_ratios.py` printed 7 ratios found in 0.15 s for two capacitors.
