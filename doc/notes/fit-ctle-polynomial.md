# The CTLE polynomial turned back at ss_hot, and the compression bound stayed at 15%

## The polynomial turned back inside its drive

The first version of the CTLE's large-signal fit required `u = v + a v^2 + b v^3` to rise over
the whole range of its drive. On the afe bench at ss_hot (105 C, 1.71 V), run on a patched copy
for the planted CMFB fault, the fit stopped at CTLE code 0: the polynomial turned back inside its
drive of -0.443 V to 0.448 V. The clean fit at the same point does the same (a = -0.51,
b = -1.41, turning at 0.38 V), and so did ss_cold. At the low codes the CTLE's gain at low
frequency is near 1, so its output saturates at the drive's extremes, and the least-squares cubic
follows the flat top and turns down just inside the largest swing.

The model holds the polynomial at its turning points, so a turn near the extremes acts as the
saturation it fits. The check now asks the polynomial to rise over the middle three quarters of
the drive only. Every clean fit at the five corners and the two stretch points passes it, and the
nearest is ss_cold at code 0 (a turn at 0.36 V of a 0.42 V drive).

## The compression bound could not be tightened

The VGA chain's compression fit allowed 15% misfit at every code. Its clean fits reach 14.3% at
code 0 but only 4.6% at code 7, so we set bounds falling from 15% to 5% with the code. With the
planted CMFB fault the afe bench at ss_hot then stopped in the fit at VGA code 2 (14.0% against
12%), before its transimpedance row could see the fault. The faulted chain misses the tanh by
13.7 to 14.6% at every code at ss_hot (2.2 to 3.1% at ss_cold), so every code is back at 15%.
