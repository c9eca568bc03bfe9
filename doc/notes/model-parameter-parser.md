# Parameter names in a string case

The first parameter reader of `model/leabit_analog.sv` chose the parameter with a
`case (name)` on the string read by `$sscanf`. Icarus 13 compiled it, but every run
with `+params` stopped at the first line with "VVP ERROR: %cmp/u operand width
mismatch", because it compares a string case item as a bit vector of width zero.
The reader now uses an `if`/`else if` chain with `==` on strings, which Icarus
handles, and it still stops on an unknown name, a repeated name, a line with
anything after the value and a file that sets fewer than the 25 parameters
(`tests/model.test`, the three `model-params-*` cases).

The same build also refused `inside`, `within` and `edge` as variable names, since
each is a SystemVerilog keyword.
