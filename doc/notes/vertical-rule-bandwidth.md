# The vertical rule took the slow corners below the bandwidth row

## What failed

With the vertical rule in training (among tied CTLE codes the larger vertical opening wins), the
afe bench missed the bandwidth row at the slow corners twice before 50992f6.

- With the sweeping-zero CTLE of f3444d3 merged in, training took CTLE 4 at ss_cold and CTLE 9 at
  ss_hot, and `signoff sim signoff/piro.toml afe --corner C -j 1` gave 1.28 GHz and 1.42 GHz
  against 1.6 GHz (extracted TIA). That CTLE was taken out again (the note on the CTLE zero across
  the corners).
- With the CTLE of 2c6ca5b, training ordered the tied codes by score and then by the smaller
  CTLE code, scanned the best three and took CTLE 10 at ss_hot, where the afe bench gave
  1.46 GHz. ss_cold took CTLE 13 and gave 2.66 GHz.

## Cause

The vertical rule prefers the code with the most vertical opening, and at the slow corners that
is a code with less boost: the ones no longer sink in a run, so the eye is taller, but the front
end's small-signal bandwidth falls with the code. Which codes get the vertical scan decides the
outcome. With the smaller code first among equal scores, the scanned three at ss_hot were low
codes, and the tallest of them sat below the row.

We also tried ranking a scan that reached an end of the slice range by the part of the eye it
found, a lower bound, instead of last. On the fits of the merged tree it changed nothing at the
slow corners, where every scan reached an end with the sweeping-zero CTLE, and on the CTLE of
2c6ca5b it moved ss_hot from CTLE 14 to 12 and ss_cold from 13 to 11, so it would have lowered
the bandwidth further (the simulator's train mode at each corner's own point, on the lane bench's
fits of the merged tree for the sweeping zero and on the model bench's fits at b2b1a50 for the
CTLE of 2c6ca5b, both with the smaller code first). It was dropped, since
only a scan that found both edges gives the eye's centre for the slice level.

## Fix

Among equal scores the larger CTLE code now comes first when the three codes to scan are picked,
and a tie of opening and score goes to the larger code (50992f6). The train mode on the lane
bench's fits then gave CTLE 11 at tt, 13 at ss_hot and ss_cold, 11 / VGA 1 at ff_cold and 6 /
VGA 1 at ff_hot, and the afe bench gave 2.08 GHz at ss_hot (CTLE 13, 70.6 dBohm) and 2.66 GHz at
ss_cold (CTLE 13, 69.8 dBohm). The margin rests on the order of the scanned codes, not on a
bandwidth that training can see, so the bandwidth row is the check that guards it.
