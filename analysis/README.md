# Analysis

The alpha-power fit, the hand analysis of the delay cell and the sizing study go here.
