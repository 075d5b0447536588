# Design review: the project's table

One row per finding of the plan's design review (R1 to R11) and of the second review of the plan
(cases S1 to S3). Each row names the bench, row or test that covers it and its latest figure, with
the run that made it. All figures are schematic: the core is not drawn yet.

FIGURES_TABLE
