# 802: Icarus lost the model's table values and crashed in automatic tasks

Seen: model/etal_model.sv read its tables in automatic tasks; in Icarus 13.0 the levels after
the first read as 0 ("levels do not rise strictly") where Verilator read them right, and with
the $fscanf targets moved out of the task vvp stopped with a segmentation fault in the loop.
A comparator change scheduled from an automatic task through fork/join_none never came, so every
code read 0.
Cause: Icarus drops $fscanf writes into an automatic task's variables, fails on the loop index
of an automatic task, and does not keep a task's automatic arguments for its forked process.
Fix: the table reader is static, and each scheduled change of cmp is a module variable that its
forked wait compares on waking.
Guard: etal/tests/test_model.py runs Icarus against Verilator and every bad table in both.
