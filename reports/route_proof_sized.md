# Routing proof of obc_dff_x1

Written by `obcell route-proof obc_dff_x1 --cdl tests/cases/flipflop_sized.cdl --cells tests/cases/flipflop_cells.toml --sites 20,22 --router exact-coarse --work 20 --core --out reports/route_proof_sized.md`. Do not edit; run the command again.

The exact router (obcell/exact.py) takes PathFinder's place for each drawing that the build tries, on the routing graph, with the netlist tests/cases/flipflop_sized.cdl, at a work limit of 20 deterministic units a drawing. 'no routing' is a proof on the routing graph; 'undecided' is a run that reached its limit and proves nothing.

| sites | drawings | routes | no routing | undecided | does not fit |
|---|---|---|---|---|---|
| 20 | 96 | 0 | 96 | 0 | 0 |
| 22 | 96 | 0 | 96 | 0 | 0 |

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
| 20 | 0 | full | 0 | 1535 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 20 | 0 | full | 0 | 105 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 20 | 0 | full | 0 | 2965 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 20 | 1 | full | 0 | 1535 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 1 | full | 0 | 105 | no routing | - | CB CI; columns 11 12 13; not minimal |
| 20 | 1 | full | 0 | 2965 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 2 | full | 0 | 1535 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 20 | 2 | full | 0 | 105 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 20 | 2 | full | 0 | 2965 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 20 | 3 | full | 0 | 1535 | no routing | - | CB CI; columns 11 12 13; not minimal |
| 20 | 3 | full | 0 | 105 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 3 | full | 0 | 2965 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 4 | full | 0 | 1535 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 20 | 4 | full | 0 | 105 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 20 | 4 | full | 0 | 2965 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 20 | 5 | full | 0 | 1535 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 20 | 5 | full | 0 | 105 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 20 | 5 | full | 0 | 2965 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 20 | 6 | full | 0 | 1535 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 6 | full | 0 | 105 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 6 | full | 0 | 2965 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 7 | full | 0 | 1025 | no routing | - | - |
| 20 | 7 | full | 0 | 105 | no routing | - | - |
| 20 | 7 | full | 0 | 1945 | no routing | - | - |
| 20 | 0 | full | 85 | 855 | no routing | - | - |
| 20 | 0 | full | 85 | 105 | no routing | - | - |
| 20 | 0 | full | 85 | 1605 | no routing | - | - |
| 20 | 1 | full | 85 | 855 | no routing | - | - |
| 20 | 1 | full | 85 | 105 | no routing | - | - |
| 20 | 1 | full | 85 | 1605 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 2 | full | 85 | 855 | no routing | - | - |
| 20 | 2 | full | 85 | 105 | no routing | - | - |
| 20 | 2 | full | 85 | 1605 | no routing | - | - |
| 20 | 3 | full | 85 | 855 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 3 | full | 85 | 105 | no routing | - | CB CI; columns 10 11 12 13 14; not minimal |
| 20 | 3 | full | 85 | 1605 | no routing | - | - |
| 20 | 4 | full | 85 | 855 | no routing | - | - |
| 20 | 4 | full | 85 | 105 | no routing | - | - |
| 20 | 4 | full | 85 | 1605 | no routing | - | - |
| 20 | 5 | full | 85 | 855 | no routing | - | - |
| 20 | 5 | full | 85 | 105 | no routing | - | - |
| 20 | 5 | full | 85 | 1605 | no routing | - | - |
| 20 | 6 | full | 85 | 855 | no routing | - | - |
| 20 | 6 | full | 85 | 105 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 6 | full | 85 | 1605 | no routing | - | - |
| 20 | 7 | full | 85 | 515 | no routing | - | - |
| 20 | 7 | full | 85 | 105 | no routing | - | - |
| 20 | 7 | full | 85 | 925 | no routing | - | - |
| 20 | 0 | short | 0 | 1535 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 20 | 0 | short | 0 | 105 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 20 | 0 | short | 0 | 2965 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 20 | 1 | short | 0 | 1535 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 1 | short | 0 | 105 | no routing | - | CB CI; columns 11 13; not minimal |
| 20 | 1 | short | 0 | 2965 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 2 | short | 0 | 1535 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 20 | 2 | short | 0 | 105 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 20 | 2 | short | 0 | 2965 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 20 | 3 | short | 0 | 1535 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 3 | short | 0 | 105 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 3 | short | 0 | 2965 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 4 | short | 0 | 1535 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 20 | 4 | short | 0 | 105 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 20 | 4 | short | 0 | 2965 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 20 | 5 | short | 0 | 1535 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 20 | 5 | short | 0 | 105 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 20 | 5 | short | 0 | 2965 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 20 | 6 | short | 0 | 1535 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 6 | short | 0 | 105 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 6 | short | 0 | 2965 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 20 | 7 | short | 0 | 1025 | no routing | - | - |
| 20 | 7 | short | 0 | 105 | no routing | - | - |
| 20 | 7 | short | 0 | 1945 | no routing | - | - |
| 20 | 0 | short | 85 | 855 | no routing | - | - |
| 20 | 0 | short | 85 | 105 | no routing | - | - |
| 20 | 0 | short | 85 | 1605 | no routing | - | - |
| 20 | 1 | short | 85 | 855 | no routing | - | - |
| 20 | 1 | short | 85 | 105 | no routing | - | - |
| 20 | 1 | short | 85 | 1605 | no routing | - | - |
| 20 | 2 | short | 85 | 855 | no routing | - | - |
| 20 | 2 | short | 85 | 105 | no routing | - | - |
| 20 | 2 | short | 85 | 1605 | no routing | - | - |
| 20 | 3 | short | 85 | 855 | no routing | - | - |
| 20 | 3 | short | 85 | 105 | no routing | - | - |
| 20 | 3 | short | 85 | 1605 | no routing | - | - |
| 20 | 4 | short | 85 | 855 | no routing | - | - |
| 20 | 4 | short | 85 | 105 | no routing | - | - |
| 20 | 4 | short | 85 | 1605 | no routing | - | - |
| 20 | 5 | short | 85 | 855 | no routing | - | - |
| 20 | 5 | short | 85 | 105 | no routing | - | - |
| 20 | 5 | short | 85 | 1605 | no routing | - | - |
| 20 | 6 | short | 85 | 855 | no routing | - | - |
| 20 | 6 | short | 85 | 105 | no routing | - | - |
| 20 | 6 | short | 85 | 1605 | no routing | - | - |
| 20 | 7 | short | 85 | 515 | no routing | - | - |
| 20 | 7 | short | 85 | 105 | no routing | - | - |
| 20 | 7 | short | 85 | 925 | no routing | - | - |
| 22 | 0 | full | 0 | 2015 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 22 | 0 | full | 0 | 105 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 22 | 0 | full | 0 | 3925 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 1 | full | 0 | 2015 | no routing | - | CB CI; columns 11 12 13; not minimal |
| 22 | 1 | full | 0 | 105 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 1 | full | 0 | 3925 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 2 | full | 0 | 2015 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 2 | full | 0 | 105 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 2 | full | 0 | 3925 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 3 | full | 0 | 2015 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 3 | full | 0 | 105 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 3 | full | 0 | 3925 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 4 | full | 0 | 2015 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 4 | full | 0 | 105 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 4 | full | 0 | 3925 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 5 | full | 0 | 2015 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 22 | 5 | full | 0 | 105 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 5 | full | 0 | 3925 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 6 | full | 0 | 2015 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 6 | full | 0 | 105 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 6 | full | 0 | 3925 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 7 | full | 0 | 1505 | no routing | - | - |
| 22 | 7 | full | 0 | 105 | no routing | - | - |
| 22 | 7 | full | 0 | 2905 | no routing | - | - |
| 22 | 0 | full | 85 | 1335 | no routing | - | - |
| 22 | 0 | full | 85 | 105 | no routing | - | - |
| 22 | 0 | full | 85 | 2565 | no routing | - | - |
| 22 | 1 | full | 85 | 1335 | no routing | - | - |
| 22 | 1 | full | 85 | 105 | no routing | - | - |
| 22 | 1 | full | 85 | 2565 | no routing | - | - |
| 22 | 2 | full | 85 | 1335 | no routing | - | - |
| 22 | 2 | full | 85 | 105 | no routing | - | - |
| 22 | 2 | full | 85 | 2565 | no routing | - | - |
| 22 | 3 | full | 85 | 1335 | no routing | - | - |
| 22 | 3 | full | 85 | 105 | no routing | - | - |
| 22 | 3 | full | 85 | 2565 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 4 | full | 85 | 1335 | no routing | - | - |
| 22 | 4 | full | 85 | 105 | no routing | - | - |
| 22 | 4 | full | 85 | 2565 | no routing | - | - |
| 22 | 5 | full | 85 | 1335 | no routing | - | - |
| 22 | 5 | full | 85 | 105 | no routing | - | - |
| 22 | 5 | full | 85 | 2565 | no routing | - | - |
| 22 | 6 | full | 85 | 1335 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 6 | full | 85 | 105 | no routing | - | - |
| 22 | 6 | full | 85 | 2565 | no routing | - | - |
| 22 | 7 | full | 85 | 995 | no routing | - | - |
| 22 | 7 | full | 85 | 105 | no routing | - | - |
| 22 | 7 | full | 85 | 1885 | no routing | - | - |
| 22 | 0 | short | 0 | 2015 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 22 | 0 | short | 0 | 105 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 0 | short | 0 | 3925 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 1 | short | 0 | 2015 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 1 | short | 0 | 105 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 1 | short | 0 | 3925 | no routing | - | CB CI; columns 11 12 13; not minimal |
| 22 | 2 | short | 0 | 2015 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 2 | short | 0 | 105 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 22 | 2 | short | 0 | 3925 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 3 | short | 0 | 2015 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 3 | short | 0 | 105 | no routing | - | CB CI; columns 11 12 13; not minimal |
| 22 | 3 | short | 0 | 3925 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 4 | short | 0 | 2015 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 22 | 4 | short | 0 | 105 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 4 | short | 0 | 3925 | no routing | - | CB CI; columns 12 13 14 15; not minimal |
| 22 | 5 | short | 0 | 2015 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 22 | 5 | short | 0 | 105 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 22 | 5 | short | 0 | 3925 | no routing | - | CB CI; columns 13 14 15; not minimal |
| 22 | 6 | short | 0 | 2015 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 6 | short | 0 | 105 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 6 | short | 0 | 3925 | no routing | - | CB CI; columns 11 12 13 14; not minimal |
| 22 | 7 | short | 0 | 1505 | no routing | - | - |
| 22 | 7 | short | 0 | 105 | no routing | - | - |
| 22 | 7 | short | 0 | 2905 | no routing | - | - |
| 22 | 0 | short | 85 | 1335 | no routing | - | - |
| 22 | 0 | short | 85 | 105 | no routing | - | - |
| 22 | 0 | short | 85 | 2565 | no routing | - | - |
| 22 | 1 | short | 85 | 1335 | no routing | - | - |
| 22 | 1 | short | 85 | 105 | no routing | - | - |
| 22 | 1 | short | 85 | 2565 | no routing | - | - |
| 22 | 2 | short | 85 | 1335 | no routing | - | - |
| 22 | 2 | short | 85 | 105 | no routing | - | - |
| 22 | 2 | short | 85 | 2565 | no routing | - | - |
| 22 | 3 | short | 85 | 1335 | no routing | - | - |
| 22 | 3 | short | 85 | 105 | no routing | - | - |
| 22 | 3 | short | 85 | 2565 | no routing | - | - |
| 22 | 4 | short | 85 | 1335 | no routing | - | - |
| 22 | 4 | short | 85 | 105 | no routing | - | - |
| 22 | 4 | short | 85 | 2565 | no routing | - | - |
| 22 | 5 | short | 85 | 1335 | no routing | - | - |
| 22 | 5 | short | 85 | 105 | no routing | - | - |
| 22 | 5 | short | 85 | 2565 | no routing | - | - |
| 22 | 6 | short | 85 | 1335 | no routing | - | - |
| 22 | 6 | short | 85 | 105 | no routing | - | - |
| 22 | 6 | short | 85 | 2565 | no routing | - | - |
| 22 | 7 | short | 85 | 995 | no routing | - | - |
| 22 | 7 | short | 85 | 105 | no routing | - | - |
| 22 | 7 | short | 85 | 1885 | no routing | - | - |

## Cores

For each drawing with no routing, CP-SAT names nets and columns whose resources alone hold no routing (obcell/exact.py, find_core): one assumption for each net and each column, where a net left out need not be routed and a column left out keeps no space between nets. Each member is then dropped in turn while the rest still holds no routing within the work limit. A core marked 'not minimal' had a drop that the work limit left undecided. Drawings whose cores hold the same nets over columns of the same gates and contacts share a knot.

| knot | nets | columns | drawings | minimal |
|---|---|---|---|---|
| 1 | CB CI | CB/CI S/S CI/CB MF/MF | 35 | 0 of 35 |
| 2 | CB CI | MF/MF CI/CB S/S CB/CI | 26 | 0 of 26 |
| 3 | CB CI | CI/CB S/S CB/CI | 22 | 0 of 22 |
| 4 | CB CI | CB/CI S/S CI/CB | 5 | 0 of 5 |
| 5 | CB CI | CB/CI CI/CB | 1 | 0 of 1 |
| 6 | CB CI | N8/P8 CB/CI S/S CI/CB MF/MF | 1 | 0 of 1 |
