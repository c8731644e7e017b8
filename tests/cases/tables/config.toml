include = "tests/cases/tables/limits.toml"

[[bench]]
name = "tdc"
command = "python3 benches/tdc/bench.py"

[[spec]]
name = "decode"
figure = "tdc.code_error_max"
max = 1
unit = "codes"
about = "Decode error |code - TDCos| at three delays (TDC bench, transistors, schematic)"
