# The CMFB fault passes the transimpedance row at ss_hot on the model with the CTLE polynomial

The planted fault `tests/faults/cmfb_diode_width.patch` widens the n devices of the common-mode
hold's diode inverters sixfold, and the afe bench must catch it at ss_hot by the transimpedance
row (at least 63 dBohm at the trained codes). With the model before the CTLE's input polynomial,
training on the faulted fit chose codes at which the row read 58.3 dBohm.

With the polynomial, `signoff sim signoff/piro.toml afe --corner ss_hot` on a patched copy of
e70b3b6 plus this model ran to the end, trained to CTLE 8 / VGA 0 and read 63.01 dBohm, so the
row is met by 0.01 dB and the fault escapes at ss_hot. At ss_cold the same run trained to CTLE 6 /
VGA 0 and read 62.65 dBohm, so the row fails there (bandwidth 1.12 GHz also misses its 1.6 GHz).
On the faulted ss_hot fit, CTLE 8 scores 10 steps and every other code 7 to 9, so the choice is
clear and not a tie, and its transimpedance is 4.7 dB above that of the old choice.

The model now sees the faulted chain's eye shrink at high boost, as the transistors do, and the
fault was sized against the old choice. It needs to be sized again (a wider diode device) so that
the row fails at ss_hot with margin, while the model fit still runs to the end: at 6x its
compression misfit already reaches 14.6% of the 15% bound at ss_hot.
