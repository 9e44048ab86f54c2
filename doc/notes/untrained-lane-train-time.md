# A lane that never trained passed the train time row

The simulator's train mode reports the whole run as `train_time_us` when the lane does
not train. With the DCOC constants of the model's typical set made negative, the sink ran
to the end of its range, the CDR did not lock within its 40 us time-out and the sequencer
went to FAILED. Bring-up stops polling there, so the whole run was 66 us, and
`train_time_us = 66.19` with `trained = 0` and `err_flags = 18` would have met the
specification's 400 us.

Model mode now prints the simulator's figure only for a lane that trained. Otherwise it
prints the figure as `train_run_us`, leaves the soak out (it needs a trained lane) and
exits normally, so the train time and soak rows fail for want of a figure while the
bench completes. tests/cases/model_untrained_output.txt holds that run's output for the
mode's test.
