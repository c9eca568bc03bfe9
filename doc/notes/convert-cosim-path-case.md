# Burst command lost its controller in a clone with capitals in its path

The `convert` command writes its own burst deck, and at first it put the
absolute path of the controller's Icarus image into the `sim_args` of the
`d_cosim` model. In a clone under a folder whose name held capital letters,
ngspice lowered the case of that argument and reported
"Unable to open input file" for the image, then "mismatched XSPICE/co-simulator
input counts: 5/0". The fast_hot burst then ran with no controller and wrote no
code, and the typical and slow_cold bursts stopped in a futex wait with 2 s of
CPU after 17 minutes. Runs in folders of lower-case names had worked.

The command now links the image into its run folder as `cosim.vvp` and names
that link in the deck, and it fails when the deck still holds `$ROOT`. A copy of
the command run in `/tmp/CapTest/Run` at fast_hot loaded the controller and
wrote its code file.
