# Hand-written test input for doc/characteristics.py.
include = "tests/cases/sheet/core_limits.toml"
