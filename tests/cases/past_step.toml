# ============================================================================
# past_step.toml      column runs with pixels just past an exponent step
# ============================================================================

# Outside signoff/, so CI never runs it: `make past-step` writes the decks
# into build/cases/ from benches/column.sp and tests/cases/past_step.currents,
# then runs them. The library, corners and rows are the column's.
include = "signoff/column.toml"

[[bench]]
name    = "past_step_tt"
deck    = "build/cases/past_step_tt.sp"
post    = "python3 measure/column_post.py"
minutes = 60

[[bench]]
name    = "past_step_ff_hot"
deck    = "build/cases/past_step_ff_hot.sp"
post    = "python3 measure/column_post.py"
minutes = 60
