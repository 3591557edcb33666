# Word-line driver: output during fast supply ramps

## Design

The level shifter powers up with `nA` high and `nB` low. A small NMOS (`MK`) gated by `nA` holds `nB` low while VDD is off, so the state is defined when VDDH comes first, and `MN2` sets the same state when VDD comes first with `in` low.

## Limitation

While VDDH is below about 1 V the output stage is below threshold, and the 80 um PMOS leaks more than the 8 um NMOS, so the output follows VDDH. At ff and fs this gives up to 0.9 V on the word line for ramps of 10 us to 100 us, which ends before VDDH reaches 1.5 V. Above 1.5 V the output stays below 0.1 mV at every corner and ramp that was simulated.

Ramps faster than about 300 ns give a real glitch (2.4 V at tt for a 10 ns ramp), because the weak level-shifter pull-up cannot charge `nA` as fast as VDDH rises. A 60 fF capacitor from `nA` to VDDH removes it but costs 0.17 ns of word-line rise, so it was not added. The supply ramp must therefore be slower than 1 us.

| case | ramp | worst output while VDDH < 1.5 V | worst output above 1.5 V |
| --- | --- | --- | --- |
| VDDH first | 10 us, 1 us, 100 us | 0.89 V (fs) | 0.05 mV |
| VDD first | 10 us, 1 us, 100 us | 0.87 V (fs) | 0.05 mV |
