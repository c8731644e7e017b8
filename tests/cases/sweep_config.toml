include = "tests/cases/sweep_limits.toml"

[[bench]]
name = "buffer"
deck = "benches/buffer/buffer.sp"
minutes = 2

[[bench]]
name = "chain"
command = "python3 benches/chain/bench.py"
minutes = 30

[[bench]]
name = "logic"
command = "python3 benches/logic/bench.py"
no_corners = "The logic runs in a logic simulator."

[[spec]]
name = "moves"
figure = "chain.moves"
max = 0
unit = "moves"
