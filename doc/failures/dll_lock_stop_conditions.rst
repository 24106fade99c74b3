DLL lock bench: a closed-loop run that crawled
==============================================

The closed-loop deck checks the lock every 5 ns by pausing the run at a `stop when` condition and
measuring the last 20 ns. ngspice keeps a stop condition once it has been met, and the deck added a new
one at each check without deleting the old, so after the first check the run paused after every single
time point and measured the whole window again. At tt in CI the 208-MOSFET loop had simulated only 31 ns
when the bench's 60-minute limit stopped it.

Fix: each check deletes the old condition (`delete all`) before it sets the next one.
