# Checks

The guard-ring presence check, a KLayout Python script run with `$PYTHON_EXE`, goes here.
