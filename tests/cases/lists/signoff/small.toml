include = "tests/cases/lists/signoff/small.limits.toml"

[[bench]]
name = "read"
deck = "benches/read.sp"

# Rows of our own

[[spec]]
name = "own_row"
figure = "read.split_mv"
min = 100
