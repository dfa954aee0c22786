# Simulating the zero-current state

The release from the zero-current state (`benches/startup_dead.sp`) first used an ideal switch in the testbench to hold `vgp` at vdd, and `uic`. At tt and ff, 125 C the transient stopped with "Timestep too small" on an npn13G2 instance, at the release or at the first time point, and at tt the operating point with `vgp` held failed as well.

Two changes cured it:
- The hold is a 1 mS conductance faded out over 1 us, and the run starts from a real operating point with the hold on.
- `rshunt=1e12` in the `[spice]` options puts 1 pA/V from every node to ground, which the npn's thermal and substrate nodes need when no current flows. It is far below the smallest design current (about 0.1 uA in the pin pulls).

## npn self-heating

With the project's own OTA in place, the whole-circuit operating point failed at 27 C and 125 C in every bench: "The temperature limiting function received NaN", then the transient fallback stopped. Grounding the thermal node of all 31 npn13G2 cured it, and grounding it in only Q1, only Q2 or only the bias units did not. Every npn in `bgr_core` and in `sim/npn_sweep.sp` now has `selft=0`. At 1.4 uA a unit the rise is about 0.01 K; the npn sweep moved by less than 0.2 mV.
