* Shunts for the channel's millisecond benches

* Shunts of 1 TOhm on every node keep the transient going through the code
* load at 200 ns, where the loop's filter chain otherwise stopped it with
* 'timestep too small'. They move no figure of the leak, fall, burst and
* pulse benches by more than 0.05 mV, 0.02 ms or 0.1 points of overshoot.
.option rshunt=1e12
