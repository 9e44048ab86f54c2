# A slice level above the eye read as clean

## What was found

The first `vertical_choice` case clipped the best-scored tied code's eye at ±50 mV and trained
again (`build/model/piro_sim +params=tests/cases/model_typical.params +mode=case:vertical_choice
+seed=1`, logic and training code of ebeeaec with the case added, slice step 7 mV). The vertical
scan of the clipped code came out with a top of +31 and a bottom of -5, so it was flagged at the
end of the range although its eye could not reach past 50 mV. The other two scans were 51 and 46
steps tall and ended inside the range.

## Cause

Above the whole signal every data slicer decides zero. The checker, out of sync, predicts each
word from the 31 bits before it, and from all zeros both generators predict zeros, because all
zeros is the lock-up state of an LFSR. After four such words the checker was even synced on it.
The scan's bisection therefore read every level above the clipped eye as clean. Below the signal
the slicers give all ones, which no generator reproduces, so the bottom end was found correctly.
The width probes never met this, since a data phase outside the eye gives a mix of ones and
zeros.

## Fix

The checker counts a word predicted from an all-zero generator as 32 errors, and such a word
never counts towards the sync (rtl/prbs.sv). For PRBS7 the test is on the seven bits the
polynomial uses. Neither sequence holds a run of zeros that long, so no valid word is affected,
and `make rtl-check` still gives 0 failures. With the fix the clipped code scanned from -5 to +5
(opening 10) and training took the code with the largest opening (`vertical_choice` passes at
seeds 1 to 3).
