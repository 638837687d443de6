# d_cosim deck ran twice and hung

A deck with `.tran` as a dot-line and `run` inside `.control` is simulated twice under `ngspice -b`: once by `run`, and again by batch mode after the block ends. With d_cosim the second run finds the VVP already used. It prints "This VVP simulation has already run", warns of mismatched input and output counts (11/0, 16/0), prints a second set of measures with every code at 0, and once hung until the 120 s time-out.

We end every `.control` block of a deck that holds d_cosim with `quit` after `run`. The cosim tests fail on any of those messages, so a deck without `quit` cannot pass.
