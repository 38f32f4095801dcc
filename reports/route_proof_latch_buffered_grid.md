# Routing proof of obc_dlat_x1

Written by `obcell route-proof obc_dlat_x1 --cdl tests/cases/latch_buffered.cdl --cells cells/cells.toml --sites 12 --router exact --work 20 --out reports/route_proof_latch_buffered_grid.md`. Do not edit; run the command again.

The exact router (obcell/exact.py) takes PathFinder's place for each drawing that the build tries, on the fine grid of obcell/grid.py, with the netlist tests/cases/latch_buffered.cdl, at a work limit of 20 deterministic units a drawing. 'no routing' is a proof on the fine grid of obcell/grid.py; 'undecided' is a run that reached its limit and proves nothing.

| sites | drawings | routes | no routing | undecided | does not fit |
|---|---|---|---|---|---|
| 12 | 96 | 0 | 39 | 57 | 0 |

## Placements

| placement | sites of the strip | breaks | crossings | without room | columns |
|---|---|---|---|---|---|
| 0 | 10 | 1 | 1 | 1 | CLKB/CLKB CLK/CLK VSS/VDD D/D DB/DB CLK/CLKB X/X CLKB/CLK N4/P4 XF/XF VSS/VDD X/X XF/XF \|/\| Q/Q X/X VSS/VDD |
| 1 | 10 | 1 | 1 | 1 | CLKB/CLKB CLK/CLK VSS/VDD D/D DB/DB CLK/CLKB X/X CLKB/CLK N4/P4 XF/XF VSS/VDD X/X XF/XF \|/\| VSS/VDD X/X Q/Q |
| 2 | 10 | 1 | 1 | 1 | CLKB/CLKB CLK/CLK VSS/VDD D/D DB/DB CLK/CLKB X/X CLKB/CLK N4/P4 XF/XF VSS/VDD \|/\| XF/XF X/X VSS/VDD X/X Q/Q |
| 3 | 10 | 1 | 1 | 1 | Q/Q X/X VSS/VDD X/X XF/XF \|/\| VSS/VDD XF/XF N4/P4 CLKB/CLK X/X CLK/CLKB DB/DB D/D VSS/VDD CLK/CLK CLKB/CLKB |
| 4 | 10 | 1 | 1 | 1 | Q/Q X/X VSS/VDD \|/\| XF/XF X/X VSS/VDD XF/XF N4/P4 CLKB/CLK X/X CLK/CLKB DB/DB D/D VSS/VDD CLK/CLK CLKB/CLKB |
| 5 | 10 | 1 | 1 | 1 | VSS/VDD X/X Q/Q \|/\| XF/XF X/X VSS/VDD XF/XF N4/P4 CLKB/CLK X/X CLK/CLKB DB/DB D/D VSS/VDD CLK/CLK CLKB/CLKB |
| 6 | 10 | 1 | 1 | 1 | CLKB/CLKB CLK/CLK VSS/VDD D/D DB/DB CLK/CLKB X/X CLKB/CLK N4/P4 XF/XF VSS/VDD X/X Q/Q \|/\| XF/XF X/X VSS/VDD |
| 7 | 11 | 2 | 0 | 0 | Q/Q X/X VSS/VDD X/X XF/XF \|/\| X/X CLKB/CLK N4/P4 XF/XF VSS/VDD D/D DB/DB CLK/CLKB X/X \|/\| CLKB/CLKB CLK/CLK VSS/VDD |

## Drawings

| sites | placement | stacks | spread (nm) | start (nm) | verdict | pins on two tracks |
|---|---|---|---|---|---|---|
| 12 | 0 | full | 0 | 790 | no routing | - |
| 12 | 0 | full | 0 | 105 | no routing | - |
| 12 | 0 | full | 0 | 1475 | no routing | - |
| 12 | 1 | full | 0 | 790 | no routing | - |
| 12 | 1 | full | 0 | 105 | undecided | - |
| 12 | 1 | full | 0 | 1475 | no routing | - |
| 12 | 2 | full | 0 | 790 | no routing | - |
| 12 | 2 | full | 0 | 105 | undecided | - |
| 12 | 2 | full | 0 | 1475 | no routing | - |
| 12 | 3 | full | 0 | 790 | no routing | - |
| 12 | 3 | full | 0 | 105 | no routing | - |
| 12 | 3 | full | 0 | 1475 | no routing | - |
| 12 | 4 | full | 0 | 790 | no routing | - |
| 12 | 4 | full | 0 | 105 | no routing | - |
| 12 | 4 | full | 0 | 1475 | no routing | - |
| 12 | 5 | full | 0 | 790 | no routing | - |
| 12 | 5 | full | 0 | 105 | no routing | - |
| 12 | 5 | full | 0 | 1475 | no routing | - |
| 12 | 6 | full | 0 | 790 | no routing | - |
| 12 | 6 | full | 0 | 105 | undecided | - |
| 12 | 6 | full | 0 | 1475 | no routing | - |
| 12 | 7 | full | 0 | 535 | undecided | - |
| 12 | 7 | full | 0 | 105 | undecided | - |
| 12 | 7 | full | 0 | 965 | undecided | - |
| 12 | 0 | full | 85 | 450 | undecided | - |
| 12 | 0 | full | 85 | 105 | undecided | - |
| 12 | 0 | full | 85 | 795 | undecided | - |
| 12 | 1 | full | 85 | 450 | undecided | - |
| 12 | 1 | full | 85 | 105 | undecided | - |
| 12 | 1 | full | 85 | 795 | undecided | - |
| 12 | 2 | full | 85 | 450 | undecided | - |
| 12 | 2 | full | 85 | 105 | undecided | - |
| 12 | 2 | full | 85 | 795 | undecided | - |
| 12 | 3 | full | 85 | 450 | undecided | - |
| 12 | 3 | full | 85 | 105 | undecided | - |
| 12 | 3 | full | 85 | 795 | undecided | - |
| 12 | 4 | full | 85 | 450 | undecided | - |
| 12 | 4 | full | 85 | 105 | undecided | - |
| 12 | 4 | full | 85 | 795 | undecided | - |
| 12 | 5 | full | 85 | 450 | undecided | - |
| 12 | 5 | full | 85 | 105 | undecided | - |
| 12 | 5 | full | 85 | 795 | undecided | - |
| 12 | 6 | full | 85 | 450 | undecided | - |
| 12 | 6 | full | 85 | 105 | no routing | - |
| 12 | 6 | full | 85 | 795 | undecided | - |
| 12 | 7 | full | 85 | 280 | undecided | - |
| 12 | 7 | full | 85 | 105 | undecided | - |
| 12 | 7 | full | 85 | 455 | undecided | - |
| 12 | 0 | short | 0 | 790 | no routing | - |
| 12 | 0 | short | 0 | 105 | no routing | - |
| 12 | 0 | short | 0 | 1475 | no routing | - |
| 12 | 1 | short | 0 | 790 | no routing | - |
| 12 | 1 | short | 0 | 105 | no routing | - |
| 12 | 1 | short | 0 | 1475 | no routing | - |
| 12 | 2 | short | 0 | 790 | no routing | - |
| 12 | 2 | short | 0 | 105 | no routing | - |
| 12 | 2 | short | 0 | 1475 | no routing | - |
| 12 | 3 | short | 0 | 790 | no routing | - |
| 12 | 3 | short | 0 | 105 | no routing | - |
| 12 | 3 | short | 0 | 1475 | no routing | - |
| 12 | 4 | short | 0 | 790 | no routing | - |
| 12 | 4 | short | 0 | 105 | no routing | - |
| 12 | 4 | short | 0 | 1475 | no routing | - |
| 12 | 5 | short | 0 | 790 | no routing | - |
| 12 | 5 | short | 0 | 105 | no routing | - |
| 12 | 5 | short | 0 | 1475 | no routing | - |
| 12 | 6 | short | 0 | 790 | no routing | - |
| 12 | 6 | short | 0 | 105 | undecided | - |
| 12 | 6 | short | 0 | 1475 | no routing | - |
| 12 | 7 | short | 0 | 535 | undecided | - |
| 12 | 7 | short | 0 | 105 | undecided | - |
| 12 | 7 | short | 0 | 965 | undecided | - |
| 12 | 0 | short | 85 | 450 | undecided | - |
| 12 | 0 | short | 85 | 105 | undecided | - |
| 12 | 0 | short | 85 | 795 | undecided | - |
| 12 | 1 | short | 85 | 450 | undecided | - |
| 12 | 1 | short | 85 | 105 | undecided | - |
| 12 | 1 | short | 85 | 795 | undecided | - |
| 12 | 2 | short | 85 | 450 | undecided | - |
| 12 | 2 | short | 85 | 105 | undecided | - |
| 12 | 2 | short | 85 | 795 | undecided | - |
| 12 | 3 | short | 85 | 450 | undecided | - |
| 12 | 3 | short | 85 | 105 | undecided | - |
| 12 | 3 | short | 85 | 795 | undecided | - |
| 12 | 4 | short | 85 | 450 | undecided | - |
| 12 | 4 | short | 85 | 105 | undecided | - |
| 12 | 4 | short | 85 | 795 | undecided | - |
| 12 | 5 | short | 85 | 450 | undecided | - |
| 12 | 5 | short | 85 | 105 | undecided | - |
| 12 | 5 | short | 85 | 795 | undecided | - |
| 12 | 6 | short | 85 | 450 | undecided | - |
| 12 | 6 | short | 85 | 105 | undecided | - |
| 12 | 6 | short | 85 | 795 | undecided | - |
| 12 | 7 | short | 85 | 280 | undecided | - |
| 12 | 7 | short | 85 | 105 | undecided | - |
| 12 | 7 | short | 85 | 455 | undecided | - |
