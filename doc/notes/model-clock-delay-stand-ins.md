# The model's clock was late at the slow corners

The model placed a data code's sampling instant 20.0 ps (ss_hot) and 28.5 ps (ss_cold) later than the transistors did, in the lane runs of CI's run of 90e43a3. We first put this down to a data-path lag, but the lane's own waveforms say otherwise. We took the `clk_d0` to `clk_d3` crossings from `lane.dat` at each corner and set them beside the model's instants for the same code (`clock_delay_ps + pi_table_ps[code] + slicer_skew_ps`). The model was late by 27.5 to 28.5 ps at ss_cold, 19.2 to 19.8 ps at ss_hot and 7.2 to 8.0 ps at tt, and early by 3.4 to 6.3 ps at ff_cold and 2.0 to 3.5 ps at ff_hot, with the same figure for all four data slicers. That is the whole gap the lane printed, so the data path was not the cause.

The interpolator table was not the cause either. `piro.pi_check` at ss_hot and ss_cold (the command bench of `make pi-table-check`, run at those corners) put the segment table within 1.6 ps and 2.6 ps of a full 128-code walk.

## Cause

The clock decks of the fit run one interpolator and stand in 24 fF of MIM on each phase for the other three interpolators, and MIM for the slicer and tree loads. MIM follows the capacitor corner, which is high at both slow corners and low at both fast ones, while the interpolator gates that it stands for don't. At ss_cold the deck at code 0 was 26 ps late against the same deck built on the lane's clocking level (`top/clocking.sp`, four interpolators, the buffers and their matching loads), and at ff_cold 3 ps late. A real slicer in place of its MIM moved the edge by 1.7 ps.

## Fix

The short run at code 0 that places the walk's steps now runs on the lane's clocking level (all four interpolators on the same select and weight lines), for three and a half periods. The clock delay is read from its third edge, since the receivers take two periods to settle. At ss_cold the second edge was still 3.1 ps off the settled one and the third 0.6 ps. The walk itself keeps its one interpolator, because only the table's shape and the phases' spacing come from it.

| Corner | Clock delay before (ps) | After (ps) | Lane's gap before (ps) |
|---|---|---|---|
| tt | 755.2 | 745.8 | +7.5 |
| ss_hot | 1027.0 | 1008.7 | +19.6 |
| ss_cold | 939.2 | 911.5 | +28.0 |
| ff_cold | 561.5 | 558.1 | -4.6 |
| ff_hot | 629.8 | 627.9 | -2.7 |

The "after" column is from `Point.clock_walk` run alone at each corner with the header and netlists of CI's lane runs of 90e43a3 (schematic clocking), reading the fourth edge of a run one period longer. The run at code 0 now takes 47 to 72 CPU s against 6 s before, under load.
