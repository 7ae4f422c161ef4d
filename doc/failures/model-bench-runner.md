# Model bench: second calibration found no built simulator

The model bench at tt, ss and ff stopped at its second calibration with an
AttributeError inside cocotb's runner. `logic/run.py` built the controller once
for each folder and remembered the folder, but handed later calls a new runner
object that had never built, and cocotb's runner keeps its sources in the
object.

The built runner itself is now kept for each folder and returned to later
calls, so the nine calibrations of the model bench share one build.
