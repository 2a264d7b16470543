# Test cases

Inputs written in this project for the unit tests: Tcl or KLayout scripts that draw small layouts at test time, and text inputs of the post scripts.
