name = "part"

[[spec]]
name = "alone"  # the part judged alone
figure = "alone.bit_errors"
max = 0
