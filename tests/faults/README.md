# Planted faults

Patches that a test applies to a copy of the project. The first lines of each say that it is a deliberate test bug.
