# pll_vco: oscillator gain falls when hot although the frequency holds

## 1. Observation

With the compensated tail (threshold-difference reference, follower V-to-I and
the lvt direct device NDIR), the frequency at VDD/2 moved only 3 to 4% from
-40 to 125 °C, but the drift bench missed both bandwidth rows: trimmed at
-40 °C and run at 125 °C the bandwidth fell to 4.6 MHz, trimmed at 125 °C and
run at -40 °C it rose to 13.9 MHz. In band 15 the gain at VDD/2 was 7.9 GHz/V
at ss, -40 °C, 0.665 V and 4.9 GHz/V at 125 °C (1.61 times), and 11.6 against
6.9 GHz/V at ff (1.68 times).

## 2. Cause

The follower adds the compensating current as an offset: its Vgs falls when
hot while its slope, 1/RC, does not, so the relative slope of the tail current
falls by 1.28 times over the range. The ring's own df/dI falls by 1.35 to 1.41
times at the same frequency, because it needs 15 to 20% more current when hot
and saturates more in current. Removing NDIR (1.53 to 1.62 times) or making
the tail 80n long (1.61 to 1.68 times) left the ratio where it was, so neither
the square-law device nor the mirror's compliance sets it.

## 3. Fix

The slope of the V-to-I must rise when hot by about as much as the current.
Copying the follower current also through an lvt PMOS (NCP3) from the slvt
diode, whose share grows about three times over the range, with a reference
share that falls when hot, met every drift row at ss and ff. That tail moves
band 0 too far over temperature (vco-slope-copy-band0-drift.md), so the
schematic keeps the compensated tail until both are met.
doc/attempts/ring-temperature.md holds the runs.
