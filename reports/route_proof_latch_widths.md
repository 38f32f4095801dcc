# Routing proof of obc_dff_x1

Written by `obcell route-proof obc_dff_x1 --cdl tests/cases/flipflop.cdl --cells tests/cases/flipflop_cells.toml --sites 20,22,24 --router exact-coarse --work 20 --out reports/route_proof_latch_widths.md`. Do not edit; run the command again.

The exact router (obcell/exact.py) takes PathFinder's place for each drawing that the build tries, on the routing graph, with the netlist tests/cases/flipflop.cdl, at a work limit of 20 deterministic units a drawing. 'no routing' is a proof on the routing graph; 'undecided' is a run that reached its limit and proves nothing.

| sites | drawings | routes | no routing | undecided | does not fit |
|---|---|---|---|---|---|
| 20 | 96 | 0 | 96 | 0 | 0 |
| 22 | 96 | 0 | 94 | 2 | 0 |
| 24 | 96 | 0 | 93 | 3 | 0 |

## Placements

| placement | sites of the strip | breaks | crossings | without room | columns |
|---|---|---|---|---|---|
| 0 | 15 | 1 | 2 | 2 | CLK_BB/CLK_BB CLK_B/CLK_B VSS/VDD D/D DB/DB CLK_B/CLK_BB X1/X1 CLK_BB/CLK_B N5/P5 XF1/XF1 VSS/VDD X1/X1 XF1/XF1 CLK_BB/CLK_B X2/X2 CLK_B/CLK_BB N9/P9 XF2/XF2 VSS/VDD X2/X2 XF2/XF2 \|/\| CLK_B/CLK_B CLK/CLK VSS/VDD XF2/XF2 Q/Q |
| 1 | 15 | 1 | 2 | 2 | Q/Q XF2/XF2 VSS/VDD CLK/CLK CLK_B/CLK_B \|/\| XF2/XF2 X2/X2 VSS/VDD XF2/XF2 N9/P9 CLK_B/CLK_BB X2/X2 CLK_BB/CLK_B XF1/XF1 X1/X1 VSS/VDD XF1/XF1 N5/P5 CLK_BB/CLK_B X1/X1 CLK_B/CLK_BB DB/DB D/D VSS/VDD CLK_B/CLK_B CLK_BB/CLK_BB |
| 2 | 15 | 1 | 2 | 2 | CLK_B/CLK_B CLK/CLK VSS/VDD D/D DB/DB CLK_B/CLK_BB X1/X1 CLK_BB/CLK_B N5/P5 XF1/XF1 VSS/VDD X1/X1 XF1/XF1 CLK_BB/CLK_B X2/X2 CLK_B/CLK_BB N9/P9 XF2/XF2 VSS/VDD CLK_B/CLK_B CLK_BB/CLK_BB \|/\| XF2/XF2 X2/X2 VSS/VDD XF2/XF2 Q/Q |
| 3 | 15 | 1 | 2 | 2 | CLK_B/CLK_B CLK/CLK VSS/VDD XF2/XF2 Q/Q \|/\| XF2/XF2 X2/X2 VSS/VDD XF2/XF2 N9/P9 CLK_B/CLK_BB X2/X2 CLK_BB/CLK_B XF1/XF1 X1/X1 VSS/VDD XF1/XF1 N5/P5 CLK_BB/CLK_B X1/X1 CLK_B/CLK_BB DB/DB D/D VSS/VDD CLK_B/CLK_B CLK_BB/CLK_BB |
| 4 | 15 | 1 | 2 | 2 | CLK_BB/CLK_BB CLK_B/CLK_B VSS/VDD D/D DB/DB CLK_B/CLK_BB X1/X1 CLK_BB/CLK_B N5/P5 XF1/XF1 VSS/VDD X1/X1 XF1/XF1 CLK_BB/CLK_B X2/X2 CLK_B/CLK_BB N9/P9 XF2/XF2 VSS/VDD CLK/CLK CLK_B/CLK_B \|/\| XF2/XF2 X2/X2 VSS/VDD XF2/XF2 Q/Q |
| 5 | 15 | 1 | 2 | 2 | CLK_BB/CLK_BB CLK_B/CLK_B VSS/VDD D/D DB/DB CLK_B/CLK_BB X1/X1 CLK_BB/CLK_B N5/P5 XF1/XF1 VSS/VDD X1/X1 XF1/XF1 CLK_BB/CLK_B X2/X2 CLK_B/CLK_BB N9/P9 XF2/XF2 VSS/VDD X2/X2 XF2/XF2 \|/\| Q/Q XF2/XF2 VSS/VDD CLK/CLK CLK_B/CLK_B |
| 6 | 15 | 1 | 2 | 2 | Q/Q XF2/XF2 VSS/VDD X2/X2 XF2/XF2 \|/\| CLK_B/CLK_B CLK/CLK VSS/VDD XF2/XF2 N9/P9 CLK_B/CLK_BB X2/X2 CLK_BB/CLK_B XF1/XF1 X1/X1 VSS/VDD XF1/XF1 N5/P5 CLK_BB/CLK_B X1/X1 CLK_B/CLK_BB DB/DB D/D VSS/VDD CLK_B/CLK_B CLK_BB/CLK_BB |
| 7 | 18 | 4 | 0 | 0 | VSS/VDD CLK/CLK CLK_B/CLK_B \|/\| VSS/VDD CLK_B/CLK_B CLK_BB/CLK_BB \|/\| X1/X1 CLK_B/CLK_BB DB/DB D/D VSS/VDD XF1/XF1 N5/P5 CLK_BB/CLK_B X1/X1 \|/\| X2/X2 CLK_BB/CLK_B XF1/XF1 X1/X1 VSS/VDD XF2/XF2 N9/P9 CLK_B/CLK_BB X2/X2 \|/\| XF2/XF2 X2/X2 VSS/VDD XF2/XF2 Q/Q |

## Drawings

| sites | placement | stacks | spread (nm) | start (nm) | verdict | pins on two tracks |
|---|---|---|---|---|---|---|
| 20 | 0 | full | 0 | 1535 | no routing | - |
| 20 | 0 | full | 0 | 105 | no routing | - |
| 20 | 0 | full | 0 | 2965 | no routing | - |
| 20 | 1 | full | 0 | 1535 | no routing | - |
| 20 | 1 | full | 0 | 105 | no routing | - |
| 20 | 1 | full | 0 | 2965 | no routing | - |
| 20 | 2 | full | 0 | 1535 | no routing | - |
| 20 | 2 | full | 0 | 105 | no routing | - |
| 20 | 2 | full | 0 | 2965 | no routing | - |
| 20 | 3 | full | 0 | 1535 | no routing | - |
| 20 | 3 | full | 0 | 105 | no routing | - |
| 20 | 3 | full | 0 | 2965 | no routing | - |
| 20 | 4 | full | 0 | 1535 | no routing | - |
| 20 | 4 | full | 0 | 105 | no routing | - |
| 20 | 4 | full | 0 | 2965 | no routing | - |
| 20 | 5 | full | 0 | 1535 | no routing | - |
| 20 | 5 | full | 0 | 105 | no routing | - |
| 20 | 5 | full | 0 | 2965 | no routing | - |
| 20 | 6 | full | 0 | 1535 | no routing | - |
| 20 | 6 | full | 0 | 105 | no routing | - |
| 20 | 6 | full | 0 | 2965 | no routing | - |
| 20 | 7 | full | 0 | 770 | no routing | - |
| 20 | 7 | full | 0 | 105 | no routing | - |
| 20 | 7 | full | 0 | 1435 | no routing | - |
| 20 | 0 | full | 85 | 855 | no routing | - |
| 20 | 0 | full | 85 | 105 | no routing | - |
| 20 | 0 | full | 85 | 1605 | no routing | - |
| 20 | 1 | full | 85 | 855 | no routing | - |
| 20 | 1 | full | 85 | 105 | no routing | - |
| 20 | 1 | full | 85 | 1605 | no routing | - |
| 20 | 2 | full | 85 | 855 | no routing | - |
| 20 | 2 | full | 85 | 105 | no routing | - |
| 20 | 2 | full | 85 | 1605 | no routing | - |
| 20 | 3 | full | 85 | 855 | no routing | - |
| 20 | 3 | full | 85 | 105 | no routing | - |
| 20 | 3 | full | 85 | 1605 | no routing | - |
| 20 | 4 | full | 85 | 855 | no routing | - |
| 20 | 4 | full | 85 | 105 | no routing | - |
| 20 | 4 | full | 85 | 1605 | no routing | - |
| 20 | 5 | full | 85 | 855 | no routing | - |
| 20 | 5 | full | 85 | 105 | no routing | - |
| 20 | 5 | full | 85 | 1605 | no routing | - |
| 20 | 6 | full | 85 | 855 | no routing | - |
| 20 | 6 | full | 85 | 105 | no routing | - |
| 20 | 6 | full | 85 | 1605 | no routing | - |
| 20 | 7 | full | 85 | 345 | no routing | - |
| 20 | 7 | full | 85 | 105 | no routing | - |
| 20 | 7 | full | 85 | 585 | no routing | - |
| 20 | 0 | short | 0 | 1535 | no routing | - |
| 20 | 0 | short | 0 | 105 | no routing | - |
| 20 | 0 | short | 0 | 2965 | no routing | - |
| 20 | 1 | short | 0 | 1535 | no routing | - |
| 20 | 1 | short | 0 | 105 | no routing | - |
| 20 | 1 | short | 0 | 2965 | no routing | - |
| 20 | 2 | short | 0 | 1535 | no routing | - |
| 20 | 2 | short | 0 | 105 | no routing | - |
| 20 | 2 | short | 0 | 2965 | no routing | - |
| 20 | 3 | short | 0 | 1535 | no routing | - |
| 20 | 3 | short | 0 | 105 | no routing | - |
| 20 | 3 | short | 0 | 2965 | no routing | - |
| 20 | 4 | short | 0 | 1535 | no routing | - |
| 20 | 4 | short | 0 | 105 | no routing | - |
| 20 | 4 | short | 0 | 2965 | no routing | - |
| 20 | 5 | short | 0 | 1535 | no routing | - |
| 20 | 5 | short | 0 | 105 | no routing | - |
| 20 | 5 | short | 0 | 2965 | no routing | - |
| 20 | 6 | short | 0 | 1535 | no routing | - |
| 20 | 6 | short | 0 | 105 | no routing | - |
| 20 | 6 | short | 0 | 2965 | no routing | - |
| 20 | 7 | short | 0 | 770 | no routing | - |
| 20 | 7 | short | 0 | 105 | no routing | - |
| 20 | 7 | short | 0 | 1435 | no routing | - |
| 20 | 0 | short | 85 | 855 | no routing | - |
| 20 | 0 | short | 85 | 105 | no routing | - |
| 20 | 0 | short | 85 | 1605 | no routing | - |
| 20 | 1 | short | 85 | 855 | no routing | - |
| 20 | 1 | short | 85 | 105 | no routing | - |
| 20 | 1 | short | 85 | 1605 | no routing | - |
| 20 | 2 | short | 85 | 855 | no routing | - |
| 20 | 2 | short | 85 | 105 | no routing | - |
| 20 | 2 | short | 85 | 1605 | no routing | - |
| 20 | 3 | short | 85 | 855 | no routing | - |
| 20 | 3 | short | 85 | 105 | no routing | - |
| 20 | 3 | short | 85 | 1605 | no routing | - |
| 20 | 4 | short | 85 | 855 | no routing | - |
| 20 | 4 | short | 85 | 105 | no routing | - |
| 20 | 4 | short | 85 | 1605 | no routing | - |
| 20 | 5 | short | 85 | 855 | no routing | - |
| 20 | 5 | short | 85 | 105 | no routing | - |
| 20 | 5 | short | 85 | 1605 | no routing | - |
| 20 | 6 | short | 85 | 855 | no routing | - |
| 20 | 6 | short | 85 | 105 | no routing | - |
| 20 | 6 | short | 85 | 1605 | no routing | - |
| 20 | 7 | short | 85 | 345 | no routing | - |
| 20 | 7 | short | 85 | 105 | no routing | - |
| 20 | 7 | short | 85 | 585 | no routing | - |
| 22 | 0 | full | 0 | 2015 | no routing | - |
| 22 | 0 | full | 0 | 105 | no routing | - |
| 22 | 0 | full | 0 | 3925 | no routing | - |
| 22 | 1 | full | 0 | 2015 | no routing | - |
| 22 | 1 | full | 0 | 105 | no routing | - |
| 22 | 1 | full | 0 | 3925 | no routing | - |
| 22 | 2 | full | 0 | 2015 | no routing | - |
| 22 | 2 | full | 0 | 105 | no routing | - |
| 22 | 2 | full | 0 | 3925 | no routing | - |
| 22 | 3 | full | 0 | 2015 | no routing | - |
| 22 | 3 | full | 0 | 105 | no routing | - |
| 22 | 3 | full | 0 | 3925 | no routing | - |
| 22 | 4 | full | 0 | 2015 | no routing | - |
| 22 | 4 | full | 0 | 105 | no routing | - |
| 22 | 4 | full | 0 | 3925 | no routing | - |
| 22 | 5 | full | 0 | 2015 | no routing | - |
| 22 | 5 | full | 0 | 105 | no routing | - |
| 22 | 5 | full | 0 | 3925 | no routing | - |
| 22 | 6 | full | 0 | 2015 | no routing | - |
| 22 | 6 | full | 0 | 105 | no routing | - |
| 22 | 6 | full | 0 | 3925 | no routing | - |
| 22 | 7 | full | 0 | 1250 | no routing | - |
| 22 | 7 | full | 0 | 105 | no routing | - |
| 22 | 7 | full | 0 | 2395 | no routing | - |
| 22 | 0 | full | 85 | 1335 | no routing | - |
| 22 | 0 | full | 85 | 105 | no routing | - |
| 22 | 0 | full | 85 | 2565 | no routing | - |
| 22 | 1 | full | 85 | 1335 | no routing | - |
| 22 | 1 | full | 85 | 105 | no routing | - |
| 22 | 1 | full | 85 | 2565 | no routing | - |
| 22 | 2 | full | 85 | 1335 | no routing | - |
| 22 | 2 | full | 85 | 105 | no routing | - |
| 22 | 2 | full | 85 | 2565 | no routing | - |
| 22 | 3 | full | 85 | 1335 | no routing | - |
| 22 | 3 | full | 85 | 105 | no routing | - |
| 22 | 3 | full | 85 | 2565 | no routing | - |
| 22 | 4 | full | 85 | 1335 | no routing | - |
| 22 | 4 | full | 85 | 105 | no routing | - |
| 22 | 4 | full | 85 | 2565 | no routing | - |
| 22 | 5 | full | 85 | 1335 | no routing | - |
| 22 | 5 | full | 85 | 105 | no routing | - |
| 22 | 5 | full | 85 | 2565 | no routing | - |
| 22 | 6 | full | 85 | 1335 | no routing | - |
| 22 | 6 | full | 85 | 105 | no routing | - |
| 22 | 6 | full | 85 | 2565 | no routing | - |
| 22 | 7 | full | 85 | 825 | no routing | - |
| 22 | 7 | full | 85 | 105 | no routing | - |
| 22 | 7 | full | 85 | 1545 | no routing | - |
| 22 | 0 | short | 0 | 2015 | no routing | - |
| 22 | 0 | short | 0 | 105 | no routing | - |
| 22 | 0 | short | 0 | 3925 | no routing | - |
| 22 | 1 | short | 0 | 2015 | no routing | - |
| 22 | 1 | short | 0 | 105 | no routing | - |
| 22 | 1 | short | 0 | 3925 | no routing | - |
| 22 | 2 | short | 0 | 2015 | no routing | - |
| 22 | 2 | short | 0 | 105 | no routing | - |
| 22 | 2 | short | 0 | 3925 | no routing | - |
| 22 | 3 | short | 0 | 2015 | no routing | - |
| 22 | 3 | short | 0 | 105 | no routing | - |
| 22 | 3 | short | 0 | 3925 | no routing | - |
| 22 | 4 | short | 0 | 2015 | no routing | - |
| 22 | 4 | short | 0 | 105 | no routing | - |
| 22 | 4 | short | 0 | 3925 | no routing | - |
| 22 | 5 | short | 0 | 2015 | no routing | - |
| 22 | 5 | short | 0 | 105 | no routing | - |
| 22 | 5 | short | 0 | 3925 | no routing | - |
| 22 | 6 | short | 0 | 2015 | no routing | - |
| 22 | 6 | short | 0 | 105 | no routing | - |
| 22 | 6 | short | 0 | 3925 | no routing | - |
| 22 | 7 | short | 0 | 1250 | no routing | - |
| 22 | 7 | short | 0 | 105 | no routing | - |
| 22 | 7 | short | 0 | 2395 | no routing | - |
| 22 | 0 | short | 85 | 1335 | no routing | - |
| 22 | 0 | short | 85 | 105 | no routing | - |
| 22 | 0 | short | 85 | 2565 | no routing | - |
| 22 | 1 | short | 85 | 1335 | no routing | - |
| 22 | 1 | short | 85 | 105 | no routing | - |
| 22 | 1 | short | 85 | 2565 | no routing | - |
| 22 | 2 | short | 85 | 1335 | no routing | - |
| 22 | 2 | short | 85 | 105 | no routing | - |
| 22 | 2 | short | 85 | 2565 | no routing | - |
| 22 | 3 | short | 85 | 1335 | no routing | - |
| 22 | 3 | short | 85 | 105 | no routing | - |
| 22 | 3 | short | 85 | 2565 | no routing | - |
| 22 | 4 | short | 85 | 1335 | no routing | - |
| 22 | 4 | short | 85 | 105 | no routing | - |
| 22 | 4 | short | 85 | 2565 | no routing | - |
| 22 | 5 | short | 85 | 1335 | no routing | - |
| 22 | 5 | short | 85 | 105 | no routing | - |
| 22 | 5 | short | 85 | 2565 | no routing | - |
| 22 | 6 | short | 85 | 1335 | no routing | - |
| 22 | 6 | short | 85 | 105 | no routing | - |
| 22 | 6 | short | 85 | 2565 | no routing | - |
| 22 | 7 | short | 85 | 825 | undecided | - |
| 22 | 7 | short | 85 | 105 | undecided | - |
| 22 | 7 | short | 85 | 1545 | no routing | - |
| 24 | 0 | full | 0 | 2495 | no routing | - |
| 24 | 0 | full | 0 | 105 | no routing | - |
| 24 | 0 | full | 0 | 4885 | no routing | - |
| 24 | 1 | full | 0 | 2495 | no routing | - |
| 24 | 1 | full | 0 | 105 | no routing | - |
| 24 | 1 | full | 0 | 4885 | no routing | - |
| 24 | 2 | full | 0 | 2495 | no routing | - |
| 24 | 2 | full | 0 | 105 | no routing | - |
| 24 | 2 | full | 0 | 4885 | no routing | - |
| 24 | 3 | full | 0 | 2495 | no routing | - |
| 24 | 3 | full | 0 | 105 | no routing | - |
| 24 | 3 | full | 0 | 4885 | no routing | - |
| 24 | 4 | full | 0 | 2495 | no routing | - |
| 24 | 4 | full | 0 | 105 | no routing | - |
| 24 | 4 | full | 0 | 4885 | no routing | - |
| 24 | 5 | full | 0 | 2495 | no routing | - |
| 24 | 5 | full | 0 | 105 | no routing | - |
| 24 | 5 | full | 0 | 4885 | no routing | - |
| 24 | 6 | full | 0 | 2495 | no routing | - |
| 24 | 6 | full | 0 | 105 | no routing | - |
| 24 | 6 | full | 0 | 4885 | no routing | - |
| 24 | 7 | full | 0 | 1730 | no routing | - |
| 24 | 7 | full | 0 | 105 | no routing | - |
| 24 | 7 | full | 0 | 3355 | no routing | - |
| 24 | 0 | full | 85 | 1815 | no routing | - |
| 24 | 0 | full | 85 | 105 | no routing | - |
| 24 | 0 | full | 85 | 3525 | no routing | - |
| 24 | 1 | full | 85 | 1815 | no routing | - |
| 24 | 1 | full | 85 | 105 | no routing | - |
| 24 | 1 | full | 85 | 3525 | no routing | - |
| 24 | 2 | full | 85 | 1815 | no routing | - |
| 24 | 2 | full | 85 | 105 | no routing | - |
| 24 | 2 | full | 85 | 3525 | no routing | - |
| 24 | 3 | full | 85 | 1815 | no routing | - |
| 24 | 3 | full | 85 | 105 | no routing | - |
| 24 | 3 | full | 85 | 3525 | no routing | - |
| 24 | 4 | full | 85 | 1815 | no routing | - |
| 24 | 4 | full | 85 | 105 | no routing | - |
| 24 | 4 | full | 85 | 3525 | no routing | - |
| 24 | 5 | full | 85 | 1815 | no routing | - |
| 24 | 5 | full | 85 | 105 | no routing | - |
| 24 | 5 | full | 85 | 3525 | no routing | - |
| 24 | 6 | full | 85 | 1815 | no routing | - |
| 24 | 6 | full | 85 | 105 | no routing | - |
| 24 | 6 | full | 85 | 3525 | no routing | - |
| 24 | 7 | full | 85 | 1305 | no routing | - |
| 24 | 7 | full | 85 | 105 | undecided | - |
| 24 | 7 | full | 85 | 2505 | no routing | - |
| 24 | 0 | short | 0 | 2495 | no routing | - |
| 24 | 0 | short | 0 | 105 | no routing | - |
| 24 | 0 | short | 0 | 4885 | no routing | - |
| 24 | 1 | short | 0 | 2495 | no routing | - |
| 24 | 1 | short | 0 | 105 | no routing | - |
| 24 | 1 | short | 0 | 4885 | no routing | - |
| 24 | 2 | short | 0 | 2495 | no routing | - |
| 24 | 2 | short | 0 | 105 | no routing | - |
| 24 | 2 | short | 0 | 4885 | no routing | - |
| 24 | 3 | short | 0 | 2495 | no routing | - |
| 24 | 3 | short | 0 | 105 | no routing | - |
| 24 | 3 | short | 0 | 4885 | no routing | - |
| 24 | 4 | short | 0 | 2495 | no routing | - |
| 24 | 4 | short | 0 | 105 | no routing | - |
| 24 | 4 | short | 0 | 4885 | no routing | - |
| 24 | 5 | short | 0 | 2495 | no routing | - |
| 24 | 5 | short | 0 | 105 | no routing | - |
| 24 | 5 | short | 0 | 4885 | no routing | - |
| 24 | 6 | short | 0 | 2495 | no routing | - |
| 24 | 6 | short | 0 | 105 | no routing | - |
| 24 | 6 | short | 0 | 4885 | no routing | - |
| 24 | 7 | short | 0 | 1730 | no routing | - |
| 24 | 7 | short | 0 | 105 | no routing | - |
| 24 | 7 | short | 0 | 3355 | no routing | - |
| 24 | 0 | short | 85 | 1815 | no routing | - |
| 24 | 0 | short | 85 | 105 | no routing | - |
| 24 | 0 | short | 85 | 3525 | no routing | - |
| 24 | 1 | short | 85 | 1815 | no routing | - |
| 24 | 1 | short | 85 | 105 | no routing | - |
| 24 | 1 | short | 85 | 3525 | no routing | - |
| 24 | 2 | short | 85 | 1815 | no routing | - |
| 24 | 2 | short | 85 | 105 | no routing | - |
| 24 | 2 | short | 85 | 3525 | no routing | - |
| 24 | 3 | short | 85 | 1815 | no routing | - |
| 24 | 3 | short | 85 | 105 | no routing | - |
| 24 | 3 | short | 85 | 3525 | no routing | - |
| 24 | 4 | short | 85 | 1815 | no routing | - |
| 24 | 4 | short | 85 | 105 | no routing | - |
| 24 | 4 | short | 85 | 3525 | no routing | - |
| 24 | 5 | short | 85 | 1815 | no routing | - |
| 24 | 5 | short | 85 | 105 | no routing | - |
| 24 | 5 | short | 85 | 3525 | no routing | - |
| 24 | 6 | short | 85 | 1815 | no routing | - |
| 24 | 6 | short | 85 | 105 | no routing | - |
| 24 | 6 | short | 85 | 3525 | no routing | - |
| 24 | 7 | short | 85 | 1305 | no routing | - |
| 24 | 7 | short | 85 | 105 | undecided | - |
| 24 | 7 | short | 85 | 2505 | undecided | - |
