# misfold: review table

Each finding of the design review of the plan (DR-1 to DR-12), and each case of the second
review (DR-13), with the run or test that shows it in this design and its result now. Runs
are `signoff` runs of `signoff/misfold.toml` (`signoff run`, whole, as CI runs it, or
`signoff sim ... BENCH --corner C` while designing); the figures are on the schematic (the
core is not drawn yet). RESULTS_RUN

| id | finding | run or test | result now |
|---|---|---|---|
DR_ROWS
