# Charge pump: source-node charge gave a static offset of -12 to -23 ps

## Observation

The first pump (PMOS sources l=320n with 20 fins a unit, NMOS sinks l=640n with 10 fins a unit) gave in the pump bench a zero-charge delay of -10.9 ps at tt and -23 ps at ss, that is more net UP charge at zero phase error. The design review budgets 4 ps.

## Cause

After every pulse the switched-off source node discharges through its own current source into VCTRL in weak inversion. In periodic steady state this returns C·ΔV of the node each cycle, about 5 to 10 fC on each side. The PMOS side returns more than the NMOS side, and more when hot. Driving the pump alone with ideal, equal pulses gave +0.17 fC a cycle at tt and +0.30 fC at ss. The PFD's output timing added about 0.17 fC more.

## Fix

The mirror devices were reduced to l=160n with 10 fins a unit (PMOS) and l=320n with 5 fins (NMOS), which quarters the source-node capacitance (-8.0 ps at tt, -13.5 ps at ss). The NMOS copy device got one extra fin against a 1% DN deficit. The final DN inverter of the PFD has a 2-fin pull-down against 3 fins of pull-up, so the DN pulse ends 5 to 6 ps after UPB. With the per-bit switches the zero-charge delay is +2.9 ps at tt, -3.3 ps at ss and +4.6 ps at ff. The smaller mirrors raise the expected ratio sigma at code 14 from 5% to 7% (UP) and from 7% to 10% (DN).
