# osapa24 review table

The project's own table of the plan's design review (R1 to R9, `design-review.md` of the
specification's documents) and of the later review cases (issue 4, `doc/design_review.rst`):
each finding, the test or run that covers it, and its result. A result names the run that
made it; "pending" means it stands in `signoff/pending` with its reason.

| finding | test or run | result |
|---|---|---|
RESULTS_TABLE
