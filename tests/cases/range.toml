# ============================================================================
# range.toml          column run at the photocurrent range's two ends
# ============================================================================

# Outside signoff/, so CI never runs it: `make range` writes the deck into
# build/cases/ from benches/column.sp and tests/cases/range.currents, then
# runs it. The library, corners and rows are the column's.
include = "signoff/column.toml"

[[bench]]
name    = "range_tt"
deck    = "build/cases/range_tt.sp"
post    = "python3 measure/column_post.py"
minutes = 60
