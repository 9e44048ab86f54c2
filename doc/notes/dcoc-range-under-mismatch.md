# DCOC out of its range under mismatch at the top CTLE code

## What failed

In the fixed-seed mismatch run of the whole front end at the trained codes (`make
frontend-mismatch` at 7e1849e, extracted TIA and schematic blocks, 70 uA average), 5 of 20
samples at ss_cold (CTLE 15 / VGA 0) left the DCOC's range. In seeds 8, 14, 15 and 19 the loop
balances with the sink at 5.9 to 16.4 uA, below the limit flag's low edge (about 19 uA at
ss_cold), so the flag is raised. In seed 12 the loop would need a negative sink current, and the
amplifier drives the gate down to 10 mV. There the TIA output sits 591 mV below its reference,
out_p - out_n keeps -31 mV, and the transimpedance falls to 59.4 dBohm. No sample lost the sign
of the chain's DC gain, of the CTLE's DC gain or of the loop.

With the limit comparator's replicas at the sink's length (revision 6212427, the note on the
DCOC limit flag's range), the flag's low edge sits near 11 uA at ss_cold, and the same run leaves
3 of 20 samples out of range there: seeds 8 and 14 still balance below the low edge, and seed 12
still needs a negative sink current. The comparator only moved the edges, so the cause below
stands.

The same offsets move the CTLE's operating point, and with it the gain. At ss_cold 7 of 20
samples gave 59.4 to 60.8 dBohm at 100 MHz against the 63 dBohm of the transimpedance row
(65.6 dBohm nominal), every one of them with the TIA output 183 mV or more below its reference.
The row is judged at the nominal point and is met there.

At tt no sample left the range at 70 uA, but the flag's edges moved with the same cause. In
photocurrent the low edge lay at 12.7 to 58.9 uA and the high edge at 119.5 to 201.3 uA, against
the 20 to 200 uA that the architecture asks of the sink.

## Cause

The DCOC nulls out_p - out_n by moving the TIA's signal half through the sink, so every offset of
the CTLE and the VGA between the halves reaches the TIA output divided by the CTLE's DC gain. At
code 15 the low-pass branch cancels most of the main path at DC, and that gain is -22.8 dB
(0.072) at ss_cold. A 20 mV offset at the CTLE output then needs about 280 mV at the TIA output,
which is 31 uA of sink current through the 9 kohm RF. The TIA output offset had a sigma of
268 mV at ss_cold and 160 mV at tt. The sink can only pull current, and at 70 uA it has about
50 uA (450 mV) of room below its balance before the flag rises, so a sample whose offset needs
the TIA output lower than that leaves the range.

The W3 finding of the design review's fourth reading took the CTLE's DC gain as the risk, which
turned out smaller than feared. The DC gain of the CTLE half stayed between -30.4 and -14.5 dB
at ss_cold. The offset that the same low DC gain magnifies is what the sink can't carry.

## Proposed fix (not built)

The blocks are unchanged. Each of these would bring the range back, and the first two also keep
the top code's DC gain further from zero.

- Code map. Since the TIA-referred offset scales as one over the CTLE's DC gain, the top code's
  DC gain must rise by about 7 dB at ss_cold, to about -15 dB, for a four-sigma sample to stay
  within the sink's 450 mV of room. The top code's tuned gm branch would then stop at about the
  boost of the middle codes. That is the direction W1 asks for as well, since code 15 at ss_cold
  over-equalises with its zero at half the TIA pole.
- Branch. At a fixed boost the CTLE's DC gain is its high-frequency gain over the boost, so
  the main inverter and the tuned gm branch could both be made stronger in proportion, which
  raises the DC gain without moving the zero or the boost, at the cost of power. Offsets of the
  CTLE's own devices grow with the boost whatever their strength, so they would also need
  larger devices. The run did not separate the CTLE's share of the offset from the VGA's.
- DCOC. A correction that can move the TIA output both ways, such as a standing pull-up current
  into the TIA input beside the sink, or a second injection after the CTLE, where the CTLE's DC
  gain no longer scales the offsets. At the low end of the 20 uA range the sink has no room below
  at all, so a bidirectional correction is needed there whatever the code map does.

Each of these must then be rerun through `make frontend-mismatch`, and the flag's edges in
photocurrent compared with 20 and 200 uA at every corner.
