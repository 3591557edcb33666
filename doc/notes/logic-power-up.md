# Unknown write phase after the first edge

## Symptom

With every flop starting unknown, the outputs `wl_en`, `cs_en`, `wr_dis` and `wr_weak` of the RTL and of the gate netlist were still unknown after the first rising edge, although every pin was idle.

## Cause

A write always gets its phase 2 after phase 1, even when the enable pin has dropped, so the phase 2 flop loads the old phase 1 state without looking at the pins. An unknown phase 1 at power-up therefore gives an unknown phase 2 for one more cycle. This is what the hardware does as well: a flop that powers up in phase 1 gives one discharge cycle on some word line before the column is idle. The write currents and `sense_en` are never affected, because each is gated by its live pin.

## Fix

The design is unchanged. The testbench models the real power-up instead of the unknown one. It forces every flop to a random value from the seed until 1 ns after the first rising edge and then releases it. From then on every output must be known, and the currents and `sense_en` must stay off while the pins are idle. The exact enables are checked from the fourth cycle, after three idle cycles. `make rtl-test` runs four seeds, and seed 1 starts in the illegal state with both write flops and the phase 2 flop set.
