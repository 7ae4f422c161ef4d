# Logic bench: the harness's ring lacked the model's float calls

## 1. Observation

After the loop model gained plain-float calls for its inner steps (`pump_currents_at`, `leakage_at` and `frequency_at` of the parameter set), the logic bench failed 32 of its 34 cases in a clean-clone `.ci/run`. Every failing case stopped at its first edge with `'Ring' object has no attribute 'leakage_at'`.

## 2. Cause

The logic bench does not hand the model a parameter set but its own `Ring` wrapper (logic/test_pll_ctrl.py), which tabulates the ring and copies the set's pump and leakage calls. The wrapper copied only the array calls. pytest and the model bench pass a parameter set itself, so neither saw it.

## 3. Fix

The wrapper also passes on `pump_currents_at` and `leakage_at`, and its `frequency_at` reads its own table, so a reshaped or jumped ring reaches the float path too. The logic bench then ran its 34 cases with no failure (`signoff sim signoff/pll.toml logic`).
