# Model handshake spinning at one time step

## What was seen
The first model command run finished at ss_cold and ss_hot, but at tt and ff_hot the Icarus run of `model/wooshift_model_delay_tb.sv` never returned. Each vvp process used a full core for more than 13 minutes before it was stopped (signoff sim of the model bench at the four corners, VDDL 1.5 V).

## Cause
The handshake loop in `model/wooshift_model.sv` waits until `min_pulse_ns` has passed since q last changed, with `#(q_time + min_pulse_ns - $realtime)`. The model runs at a 1 ps resolution. When the remaining wait was below 0.5 ps it rounded to zero, so the loop woke at the same time, found the wait still pending and waited zero again, without end.

## Fix
The loop now takes the input once less than 1 ps of the wait is left. The model tests run the delay bench with round figures (`tests/test_model.py`), and the model command finishes at every corner in about 40 s of wall time, most of it in ngspice.
