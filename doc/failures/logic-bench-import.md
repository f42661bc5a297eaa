# Logic bench: the simulator's Python does not find the model

The first run of the logic bench (`python3 tests/logic/run.py bench`, Icarus 13, cocotb 2.1)
stopped at the test module's import: `ModuleNotFoundError: No module named 'model'`. Run
`logic bench: the simulation wrote no results`; the runner then exits non-zero, as it should.

Cause: PYTHONPATH with the project root is set for the runner's process and passed in
`extra_env`, but the simulator's embedded Python still did not see the root (not found yet).

Fix: open. Next try: give the root to cocotb's runner as `test_dir`/`pythonpath`, or put
a path entry at the top of the test module. Until then the bench prints no figures, and
neither does the fault patch tests/faults/bandsearch_sign.patch (not run).
