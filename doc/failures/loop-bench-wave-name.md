# Loop bench: filter node read under the wrong name

The loop bench stopped after its 500 ns settling run at tt with a KeyError on
`v(xlf.ZERO)`, before it printed any figure. The model comparison read the
filter's inner node from the waves by the name that the netlist gives it, and
`read_wrdata` returns every signal name in lower case.

The names of both waves that the comparison reads are now put in lower case
where they are made, and the comparison was run again offline on the waves of
the failed run (step agreement 6.1% at tt). A bench that dies after its longest
run costs the whole run, so a pytest case now drives `model_after_step` with
waves made by the model itself.
