# Icarus traps in the model's testbench

The first code-list reader of the model testbench read a line, then applied each code with a
`#1` delay from inside a `forever` loop that declared its own `int` and was left by `break`.
With Icarus Verilog 13.0 the run printed the right outputs and then kept calling `$fgets` on
the closed file without end. The reader was then changed to collect the codes in a queue
declared inside the automatic task, and vvp stopped with a segmentation fault.

Two small decks show both faults on their own, with or without a delay in the loop:

- a variable declared inside a loop body that is left by `break` makes vvp loop forever;
- a queue declared inside an automatic task crashes vvp.

The testbench now declares its queue and loop variables in the module or at the top of the
task, reads every code before the first one is applied, and leaves its loops by their
conditions. Keep to that pattern when you extend it.

Two smaller limits of the same Icarus version showed up on the way. `string.getc()` is not
supported, so characters are taken by indexing the string, and concatenating a byte cast to
`string` crashed vvp, so tokens are cut with `substr()`. `solve` is a keyword of SystemVerilog
2012 and cannot name a task.
