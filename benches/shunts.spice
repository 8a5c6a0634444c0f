* Shunts for the channel's transients with the leakage loop at work

* Shunts of 1 TOhm on every node keep the transient going through the code
* load at 200 ns, where the loop's filter chain otherwise stopped it with
* 'timestep too small'. The leak, fall, burst and pulse benches and the trim
* tester's deck include them. They move no figure of the leak, fall, burst
* and pulse benches by more than 0.05 mV, 0.02 ms or 0.1 points of
* overshoot.
.option rshunt=1e12
