# Soak errors at ss_cold from a phase step in the model's sweep

The model bench at ss_cold gave `soak_errors = 4` in 10,150,144 bits, with every other corner at 0. A log of the soak, one line per sweep step, showed all four errors in the single step from sweep position 0.500 to 0.501. In that step the edge code moved 46 interpolator steps where every other step moved 26 to 39 (about 32 at +100 ppm). The CDR had to catch a sudden phase step, and the data slicers sampled off centre while it did. Neither the DCOC nor the trims moved there: the sink sat at 69.93 uA against 70 uA of average photocurrent, and the edge trims held the levels they had since calibration (31 and 32). The log does not say which data slicers erred.

The cause was in the model. Each parameter file gets a position along the sweep from its temperature and supply. For the 105 C, 1.71 V file that is exactly 0.5, but for the -40 C, 1.89 V file, (1.89 - 1.71) / 0.18 comes out just below 1 in floating point, so its position was 0.49999999999999983. The two files were then never averaged. From 0 to 0.5 the model blended the cold, low-supply file with the cold, high-supply one, a supply sweep at -40 C. At 0.5 it jumped to the hot, low-supply file, and from there it swept supply at 105 C. At ss_cold the clock delay of those two files differs by 241 ps (786 and 1027 ps), so the sampling clock stepped by 0.6 UI within one step of the sweep. Every corner's soak stepped the same way, and the others happened to come through it without an error in their runs.

The positions are now rounded to 1e-6 when the files are read, so files at one point of the sweep are averaged as intended and the parameters move smoothly from cold and low supply to hot and high supply. The training, the logic and the codes were not changed. They were not at fault: the ss_cold training trace shows margins of 12 to 14 steps on each side at the chosen code (CTLE 12, VGA 0), and with the fix the same four files at seed 1 give `soak_errors = 0` in 10,150,144 bits and no retrain. The model bench then gave 0 errors in about 1.015e7 bits and no retrain at all five corners.

Note that the noise the soak reports is now 2.95 mV rms, not 3.11 mV. The largest front-end noise, 3.11 mV at 105 C and 1.71 V, belongs to a point off the sweep's path, where the earlier run landed at mid-sweep. The codes trained at ss_cold also hold at that point, in a sweep of temperature alone at 1.71 V (Lane model, section Drift at the slow corners).
