# Routing proof of obc_dff_x1

Written by `obcell route-proof obc_dff_x1 --cdl tests/cases/flipflop_sized.cdl --cells tests/cases/flipflop_cells.toml --sites 20,22,24 --router exact --work 30 --out reports/route_proof_sized_grid.md`. Do not edit; run the command again.

The exact router (obcell/exact.py) takes PathFinder's place for each drawing that the build tries, on the fine grid of obcell/grid.py, with the netlist tests/cases/flipflop_sized.cdl, at a work limit of 30 deterministic units a drawing. 'no routing' is a proof on the fine grid of obcell/grid.py; 'undecided' is a run that reached its limit and proves nothing.

| sites | drawings | routes | no routing | undecided | does not fit |
|---|---|---|---|---|---|
| 20 | 96 | 0 | 47 | 49 | 0 |
| 22 | 96 | 0 | 46 | 50 | 0 |
| 24 | 96 | 0 | 45 | 51 | 0 |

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
| 20 | 7 | full | 0 | 1025 | undecided | - |
| 20 | 7 | full | 0 | 105 | undecided | - |
| 20 | 7 | full | 0 | 1945 | undecided | - |
| 20 | 0 | full | 85 | 855 | undecided | - |
| 20 | 0 | full | 85 | 105 | undecided | - |
| 20 | 0 | full | 85 | 1605 | undecided | - |
| 20 | 1 | full | 85 | 855 | undecided | - |
| 20 | 1 | full | 85 | 105 | no routing | - |
| 20 | 1 | full | 85 | 1605 | no routing | - |
| 20 | 2 | full | 85 | 855 | no routing | - |
| 20 | 2 | full | 85 | 105 | undecided | - |
| 20 | 2 | full | 85 | 1605 | undecided | - |
| 20 | 3 | full | 85 | 855 | undecided | - |
| 20 | 3 | full | 85 | 105 | no routing | - |
| 20 | 3 | full | 85 | 1605 | undecided | - |
| 20 | 4 | full | 85 | 855 | undecided | - |
| 20 | 4 | full | 85 | 105 | undecided | - |
| 20 | 4 | full | 85 | 1605 | no routing | - |
| 20 | 5 | full | 85 | 855 | undecided | - |
| 20 | 5 | full | 85 | 105 | undecided | - |
| 20 | 5 | full | 85 | 1605 | undecided | - |
| 20 | 6 | full | 85 | 855 | undecided | - |
| 20 | 6 | full | 85 | 105 | undecided | - |
| 20 | 6 | full | 85 | 1605 | undecided | - |
| 20 | 7 | full | 85 | 515 | undecided | - |
| 20 | 7 | full | 85 | 105 | undecided | - |
| 20 | 7 | full | 85 | 925 | undecided | - |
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
| 20 | 7 | short | 0 | 1025 | undecided | - |
| 20 | 7 | short | 0 | 105 | undecided | - |
| 20 | 7 | short | 0 | 1945 | undecided | - |
| 20 | 0 | short | 85 | 855 | undecided | - |
| 20 | 0 | short | 85 | 105 | undecided | - |
| 20 | 0 | short | 85 | 1605 | undecided | - |
| 20 | 1 | short | 85 | 855 | undecided | - |
| 20 | 1 | short | 85 | 105 | undecided | - |
| 20 | 1 | short | 85 | 1605 | undecided | - |
| 20 | 2 | short | 85 | 855 | undecided | - |
| 20 | 2 | short | 85 | 105 | undecided | - |
| 20 | 2 | short | 85 | 1605 | undecided | - |
| 20 | 3 | short | 85 | 855 | undecided | - |
| 20 | 3 | short | 85 | 105 | undecided | - |
| 20 | 3 | short | 85 | 1605 | undecided | - |
| 20 | 4 | short | 85 | 855 | undecided | - |
| 20 | 4 | short | 85 | 105 | undecided | - |
| 20 | 4 | short | 85 | 1605 | undecided | - |
| 20 | 5 | short | 85 | 855 | undecided | - |
| 20 | 5 | short | 85 | 105 | undecided | - |
| 20 | 5 | short | 85 | 1605 | undecided | - |
| 20 | 6 | short | 85 | 855 | undecided | - |
| 20 | 6 | short | 85 | 105 | undecided | - |
| 20 | 6 | short | 85 | 1605 | undecided | - |
| 20 | 7 | short | 85 | 515 | undecided | - |
| 20 | 7 | short | 85 | 105 | undecided | - |
| 20 | 7 | short | 85 | 925 | undecided | - |
| 22 | 0 | full | 0 | 2015 | no routing | - |
| 22 | 0 | full | 0 | 105 | no routing | - |
| 22 | 0 | full | 0 | 3925 | no routing | - |
| 22 | 1 | full | 0 | 2015 | undecided | - |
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
| 22 | 7 | full | 0 | 1505 | undecided | - |
| 22 | 7 | full | 0 | 105 | undecided | - |
| 22 | 7 | full | 0 | 2905 | undecided | - |
| 22 | 0 | full | 85 | 1335 | undecided | - |
| 22 | 0 | full | 85 | 105 | undecided | - |
| 22 | 0 | full | 85 | 2565 | no routing | - |
| 22 | 1 | full | 85 | 1335 | undecided | - |
| 22 | 1 | full | 85 | 105 | no routing | - |
| 22 | 1 | full | 85 | 2565 | undecided | - |
| 22 | 2 | full | 85 | 1335 | undecided | - |
| 22 | 2 | full | 85 | 105 | undecided | - |
| 22 | 2 | full | 85 | 2565 | no routing | - |
| 22 | 3 | full | 85 | 1335 | undecided | - |
| 22 | 3 | full | 85 | 105 | undecided | - |
| 22 | 3 | full | 85 | 2565 | undecided | - |
| 22 | 4 | full | 85 | 1335 | undecided | - |
| 22 | 4 | full | 85 | 105 | undecided | - |
| 22 | 4 | full | 85 | 2565 | no routing | - |
| 22 | 5 | full | 85 | 1335 | undecided | - |
| 22 | 5 | full | 85 | 105 | undecided | - |
| 22 | 5 | full | 85 | 2565 | no routing | - |
| 22 | 6 | full | 85 | 1335 | undecided | - |
| 22 | 6 | full | 85 | 105 | no routing | - |
| 22 | 6 | full | 85 | 2565 | undecided | - |
| 22 | 7 | full | 85 | 995 | undecided | - |
| 22 | 7 | full | 85 | 105 | undecided | - |
| 22 | 7 | full | 85 | 1885 | undecided | - |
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
| 22 | 6 | short | 0 | 105 | undecided | - |
| 22 | 6 | short | 0 | 3925 | no routing | - |
| 22 | 7 | short | 0 | 1505 | undecided | - |
| 22 | 7 | short | 0 | 105 | undecided | - |
| 22 | 7 | short | 0 | 2905 | undecided | - |
| 22 | 0 | short | 85 | 1335 | undecided | - |
| 22 | 0 | short | 85 | 105 | undecided | - |
| 22 | 0 | short | 85 | 2565 | undecided | - |
| 22 | 1 | short | 85 | 1335 | undecided | - |
| 22 | 1 | short | 85 | 105 | undecided | - |
| 22 | 1 | short | 85 | 2565 | undecided | - |
| 22 | 2 | short | 85 | 1335 | undecided | - |
| 22 | 2 | short | 85 | 105 | undecided | - |
| 22 | 2 | short | 85 | 2565 | undecided | - |
| 22 | 3 | short | 85 | 1335 | undecided | - |
| 22 | 3 | short | 85 | 105 | undecided | - |
| 22 | 3 | short | 85 | 2565 | undecided | - |
| 22 | 4 | short | 85 | 1335 | undecided | - |
| 22 | 4 | short | 85 | 105 | undecided | - |
| 22 | 4 | short | 85 | 2565 | undecided | - |
| 22 | 5 | short | 85 | 1335 | undecided | - |
| 22 | 5 | short | 85 | 105 | undecided | - |
| 22 | 5 | short | 85 | 2565 | undecided | - |
| 22 | 6 | short | 85 | 1335 | undecided | - |
| 22 | 6 | short | 85 | 105 | undecided | - |
| 22 | 6 | short | 85 | 2565 | undecided | - |
| 22 | 7 | short | 85 | 995 | undecided | - |
| 22 | 7 | short | 85 | 105 | undecided | - |
| 22 | 7 | short | 85 | 1885 | undecided | - |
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
| 24 | 3 | full | 0 | 4885 | undecided | - |
| 24 | 4 | full | 0 | 2495 | no routing | - |
| 24 | 4 | full | 0 | 105 | no routing | - |
| 24 | 4 | full | 0 | 4885 | no routing | - |
| 24 | 5 | full | 0 | 2495 | no routing | - |
| 24 | 5 | full | 0 | 105 | no routing | - |
| 24 | 5 | full | 0 | 4885 | no routing | - |
| 24 | 6 | full | 0 | 2495 | no routing | - |
| 24 | 6 | full | 0 | 105 | no routing | - |
| 24 | 6 | full | 0 | 4885 | no routing | - |
| 24 | 7 | full | 0 | 1985 | undecided | - |
| 24 | 7 | full | 0 | 105 | undecided | - |
| 24 | 7 | full | 0 | 3865 | undecided | - |
| 24 | 0 | full | 85 | 1815 | undecided | - |
| 24 | 0 | full | 85 | 105 | undecided | - |
| 24 | 0 | full | 85 | 3525 | undecided | - |
| 24 | 1 | full | 85 | 1815 | undecided | - |
| 24 | 1 | full | 85 | 105 | no routing | - |
| 24 | 1 | full | 85 | 3525 | undecided | - |
| 24 | 2 | full | 85 | 1815 | undecided | - |
| 24 | 2 | full | 85 | 105 | undecided | - |
| 24 | 2 | full | 85 | 3525 | no routing | - |
| 24 | 3 | full | 85 | 1815 | undecided | - |
| 24 | 3 | full | 85 | 105 | undecided | - |
| 24 | 3 | full | 85 | 3525 | undecided | - |
| 24 | 4 | full | 85 | 1815 | undecided | - |
| 24 | 4 | full | 85 | 105 | undecided | - |
| 24 | 4 | full | 85 | 3525 | no routing | - |
| 24 | 5 | full | 85 | 1815 | undecided | - |
| 24 | 5 | full | 85 | 105 | undecided | - |
| 24 | 5 | full | 85 | 3525 | no routing | - |
| 24 | 6 | full | 85 | 1815 | undecided | - |
| 24 | 6 | full | 85 | 105 | undecided | - |
| 24 | 6 | full | 85 | 3525 | undecided | - |
| 24 | 7 | full | 85 | 1475 | undecided | - |
| 24 | 7 | full | 85 | 105 | undecided | - |
| 24 | 7 | full | 85 | 2845 | undecided | - |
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
| 24 | 7 | short | 0 | 1985 | undecided | - |
| 24 | 7 | short | 0 | 105 | undecided | - |
| 24 | 7 | short | 0 | 3865 | undecided | - |
| 24 | 0 | short | 85 | 1815 | undecided | - |
| 24 | 0 | short | 85 | 105 | undecided | - |
| 24 | 0 | short | 85 | 3525 | undecided | - |
| 24 | 1 | short | 85 | 1815 | undecided | - |
| 24 | 1 | short | 85 | 105 | undecided | - |
| 24 | 1 | short | 85 | 3525 | undecided | - |
| 24 | 2 | short | 85 | 1815 | undecided | - |
| 24 | 2 | short | 85 | 105 | undecided | - |
| 24 | 2 | short | 85 | 3525 | undecided | - |
| 24 | 3 | short | 85 | 1815 | undecided | - |
| 24 | 3 | short | 85 | 105 | undecided | - |
| 24 | 3 | short | 85 | 3525 | undecided | - |
| 24 | 4 | short | 85 | 1815 | undecided | - |
| 24 | 4 | short | 85 | 105 | undecided | - |
| 24 | 4 | short | 85 | 3525 | undecided | - |
| 24 | 5 | short | 85 | 1815 | undecided | - |
| 24 | 5 | short | 85 | 105 | undecided | - |
| 24 | 5 | short | 85 | 3525 | undecided | - |
| 24 | 6 | short | 85 | 1815 | undecided | - |
| 24 | 6 | short | 85 | 105 | undecided | - |
| 24 | 6 | short | 85 | 3525 | undecided | - |
| 24 | 7 | short | 85 | 1475 | undecided | - |
| 24 | 7 | short | 85 | 105 | undecided | - |
| 24 | 7 | short | 85 | 2845 | undecided | - |
