include = ["tests/cases/lists/broken/none.limits.toml"]

[[spec]]
name = "own_row"
figure = "read.split_mv"
min = 100
