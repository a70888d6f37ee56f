# Results table test inputs

These inputs are written for tests/test_results_tables.py. None of them comes from a simulation.

| Input | What it holds |
|---|---|
| run/spec/values.csv | every row of the results table at tt, slow and fast, with figures chosen so that each cell has one right text, swept parameters and samples in shuffled order |
| run/spec/threshold/CORNER/run.log | the high-range threshold that the threshold bench prints, among lines of other kinds |
| run/spec/threshold/CORNER_sample_N/run.log | the low-range threshold of three mismatch samples at each corner |
| document.md | a document with text on both sides of the markers and an old table between them |
