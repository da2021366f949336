# Configuration of the stand-in's tests
include = "tests/cases/standin_limits.toml"

[[bench]]
name = "standin_ss"
deck = "tests/cases/standin_deck.sp"
post = "echo low_max = 0.1"

[[spec]]
name = "standin_low_ss"
figure = "standin_ss.low_max"
max = 0.25
unit = "VDD"
corners = ["ss_0", "ss_50"]
