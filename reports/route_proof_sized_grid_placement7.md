# Routing proof of obc_dff_x1

Written by `obcell route-proof obc_dff_x1 --cdl tests/cases/flipflop_sized.cdl --cells tests/cases/flipflop_cells.toml --sites 24 --router exact --placements 7 --work 120 --out reports/route_proof_sized_grid_placement7.md`. Do not edit; run the command again.

The exact router (obcell/exact.py) takes PathFinder's place for each drawing that the build tries, on the fine grid of obcell/grid.py, with the netlist tests/cases/flipflop_sized.cdl, at a work limit of 120 deterministic units a drawing. 'no routing' is a proof on the fine grid of obcell/grid.py; 'undecided' is a run that reached its limit and proves nothing.

| sites | drawings | routes | no routing | undecided | does not fit |
|---|---|---|---|---|---|
| 24 | 12 | 0 | 5 | 7 | 0 |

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
| 24 | 7 | full | 0 | 1985 | no routing | - |
| 24 | 7 | full | 0 | 105 | no routing | - |
| 24 | 7 | full | 0 | 3865 | undecided | - |
| 24 | 7 | full | 85 | 1475 | no routing | - |
| 24 | 7 | full | 85 | 105 | no routing | - |
| 24 | 7 | full | 85 | 2845 | no routing | - |
| 24 | 7 | short | 0 | 1985 | undecided | - |
| 24 | 7 | short | 0 | 105 | undecided | - |
| 24 | 7 | short | 0 | 3865 | undecided | - |
| 24 | 7 | short | 85 | 1475 | undecided | - |
| 24 | 7 | short | 85 | 105 | undecided | - |
| 24 | 7 | short | 85 | 2845 | undecided | - |
