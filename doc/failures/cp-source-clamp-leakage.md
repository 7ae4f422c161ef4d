# Charge pump: source clamp to the dummy node turned follower offset into leakage

## Observation

To cut the tail current after each pulse, a clamp was tried on each main source node: a PMOS (gate UP) from SPM to VDUM and an NMOS (gate DNB) from SNM to VDUM, with the dummy current sources still switched into VDUM. The pump bench (`signoff sim signoff/pll.toml pump`) then gave at tt an idle leakage of 272 nA and an UP current of 22.7 µA against 36.5 µA, and at ss a charge gain of 0.22 of the pump current.

## Cause

A parked source node holds the current source at a drain-source voltage equal to the follower's error, while its gate stays biased. The source is then a triode conductance of about 10 µS, so 2 to 5 mV of follower offset gave 20 to 33 nA. With UP held on, the dummy NMOS sinks the whole pump current from VDUM, the 5 µA follower cannot supply it, VDUM falls towards VSS and the parked NMOS source pulls current out of VCTRL.

## Fix

The clamps were removed. Each idle source node floats between its switch and its current source, and the idle leakage is the off current of the rvt switches (7.3 nA at ss with the final per-bit switches). The dummy current sources stay on their own switches, and VDUM only has to hold their difference.
