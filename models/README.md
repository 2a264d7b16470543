# Models

The Verilog-A model of the delay line and the generator of its parameters go here.
