# Routing proof of obc_dff_x1

Written by `obcell route-proof obc_dff_x1 --cdl tests/cases/flipflop_sized.cdl --cells tests/cases/flipflop_cells.toml --sites 20 --router exact --placements 0,7 --work 30 --core --out reports/route_proof_sized_grid_cores.md`. Do not edit; run the command again.

The exact router (obcell/exact.py) takes PathFinder's place for each drawing that the build tries, on the fine grid of obcell/grid.py, with the netlist tests/cases/flipflop_sized.cdl, at a work limit of 30 deterministic units a drawing. 'no routing' is a proof on the fine grid of obcell/grid.py; 'undecided' is a run that reached its limit and proves nothing.

| sites | drawings | routes | no routing | undecided | does not fit |
|---|---|---|---|---|---|
| 20 | 24 | 0 | 6 | 18 | 0 |

## Placements

| placement | sites of the strip | breaks | crossings | without room | columns |
|---|---|---|---|---|---|
| 0 | 15 | 1 | 2 | 2 | CI/CI CB/CB VSS/VDD D/D DB/DB CB/CI M/M CI/CB N4/P4 MF/MF VSS/VDD M/M MF/MF CI/CB S/S CB/CI N8/P8 SF/SF VSS/VDD S/S SF/SF \|/\| CB/CB CLK/CLK VSS/VDD SF/SF Q/Q |
| 1 | 15 | 1 | 2 | 2 | Q/Q SF/SF VSS/VDD CLK/CLK CB/CB \|/\| SF/SF S/S VSS/VDD SF/SF N8/P8 CB/CI S/S CI/CB MF/MF M/M VSS/VDD MF/MF N4/P4 CI/CB M/M CB/CI DB/DB D/D VSS/VDD CB/CB CI/CI |
| 2 | 15 | 1 | 2 | 2 | CB/CB CLK/CLK VSS/VDD D/D DB/DB CB/CI M/M CI/CB N4/P4 MF/MF VSS/VDD M/M MF/MF CI/CB S/S CB/CI N8/P8 SF/SF VSS/VDD CB/CB CI/CI \|/\| SF/SF S/S VSS/VDD SF/SF Q/Q |
| 3 | 15 | 1 | 2 | 2 | CB/CB CLK/CLK VSS/VDD SF/SF Q/Q \|/\| SF/SF S/S VSS/VDD SF/SF N8/P8 CB/CI S/S CI/CB MF/MF M/M VSS/VDD MF/MF N4/P4 CI/CB M/M CB/CI DB/DB D/D VSS/VDD CB/CB CI/CI |
| 4 | 15 | 1 | 2 | 2 | CI/CI CB/CB VSS/VDD D/D DB/DB CB/CI M/M CI/CB N4/P4 MF/MF VSS/VDD M/M MF/MF CI/CB S/S CB/CI N8/P8 SF/SF VSS/VDD CLK/CLK CB/CB \|/\| SF/SF S/S VSS/VDD SF/SF Q/Q |
| 5 | 15 | 1 | 2 | 2 | CI/CI CB/CB VSS/VDD D/D DB/DB CB/CI M/M CI/CB N4/P4 MF/MF VSS/VDD M/M MF/MF CI/CB S/S CB/CI N8/P8 SF/SF VSS/VDD S/S SF/SF \|/\| Q/Q SF/SF VSS/VDD CLK/CLK CB/CB |
| 6 | 15 | 1 | 2 | 2 | Q/Q SF/SF VSS/VDD S/S SF/SF \|/\| CB/CB CLK/CLK VSS/VDD SF/SF N8/P8 CB/CI S/S CI/CB MF/MF M/M VSS/VDD MF/MF N4/P4 CI/CB M/M CB/CI DB/DB D/D VSS/VDD CB/CB CI/CI |
| 7 | 17 | 3 | 0 | 0 | Q/Q SF/SF VSS/VDD S/S SF/SF \|/\| S/S CB/CI N8/P8 SF/SF VSS/VDD M/M MF/MF CI/CB S/S \|/\| M/M CI/CB N4/P4 MF/MF VSS/VDD D/D DB/DB CB/CI M/M \|/\| CI/CI CB/CB VSS/VDD CLK/CLK CB/CB |

## Drawings

| sites | placement | stacks | spread (nm) | start (nm) | verdict | pins on two tracks | core |
|---|---|---|---|---|---|---|---|
| 20 | 0 | full | 0 | 1535 | no routing | - | CB CI M MF; columns 4 5 6 7 8 9 10 11 12 13 14 15; not minimal |
| 20 | 0 | full | 0 | 105 | no routing | - | CB CI M MF; columns 5 6 7 8 9 10 11 12 13 14 15; not minimal |
| 20 | 0 | full | 0 | 2965 | no routing | - | CB CI M MF; columns 4 5 6 7 8 9 10 11 12 13 14 15; not minimal |
| 20 | 7 | full | 0 | 1025 | undecided | - | - |
| 20 | 7 | full | 0 | 105 | undecided | - | - |
| 20 | 7 | full | 0 | 1945 | undecided | - | - |
| 20 | 0 | full | 85 | 855 | undecided | - | - |
| 20 | 0 | full | 85 | 105 | undecided | - | - |
| 20 | 0 | full | 85 | 1605 | undecided | - | - |
| 20 | 7 | full | 85 | 515 | undecided | - | - |
| 20 | 7 | full | 85 | 105 | undecided | - | - |
| 20 | 7 | full | 85 | 925 | undecided | - | - |
| 20 | 0 | short | 0 | 1535 | no routing | - | CB CI M MF; columns 4 5 6 7 8 9 10 11 12 13 14 15; not minimal |
| 20 | 0 | short | 0 | 105 | no routing | - | CB CI M MF; columns 4 5 6 7 8 9 10 11 12 13 14 15; not minimal |
| 20 | 0 | short | 0 | 2965 | no routing | - | CB CI M MF; columns 5 6 7 8 9 10 11 12 13 14 15 16; not minimal |
| 20 | 7 | short | 0 | 1025 | undecided | - | - |
| 20 | 7 | short | 0 | 105 | undecided | - | - |
| 20 | 7 | short | 0 | 1945 | undecided | - | - |
| 20 | 0 | short | 85 | 855 | undecided | - | - |
| 20 | 0 | short | 85 | 105 | undecided | - | - |
| 20 | 0 | short | 85 | 1605 | undecided | - | - |
| 20 | 7 | short | 85 | 515 | undecided | - | - |
| 20 | 7 | short | 85 | 105 | undecided | - | - |
| 20 | 7 | short | 85 | 925 | undecided | - | - |

## Cores

For each drawing with no routing, CP-SAT names nets and columns whose resources alone hold no routing (obcell/exact.py, find_core): one assumption for each net and each column, where a net left out need not be routed and a column left out keeps no space between nets. Each member is then dropped in turn while the rest still holds no routing within the work limit. A core marked 'not minimal' had a drop that the work limit left undecided. Drawings whose cores hold the same nets over columns of the same gates and contacts share a knot.

| knot | nets | columns | drawings | minimal |
|---|---|---|---|---|
| 1 | CB CI M MF | DB/DB CB/CI M/M CI/CB N4/P4 MF/MF VSS/VDD M/M MF/MF CI/CB S/S CB/CI | 4 | 0 of 4 |
| 2 | CB CI M MF | CB/CI M/M CI/CB N4/P4 MF/MF VSS/VDD M/M MF/MF CI/CB S/S CB/CI | 1 | 0 of 1 |
| 3 | CB CI M MF | CB/CI M/M CI/CB N4/P4 MF/MF VSS/VDD M/M MF/MF CI/CB S/S CB/CI N8/P8 | 1 | 0 of 1 |
