# A DC deck refused after its last sweep

In the CI run of commit 7ad4764 the faults check failed: under the planted bit-8 fault, the cal bench at slow, sample 5, exited with "no operating point for currents.sp", so signoff's rerun of residual could not run there, and a run that can't run is no catch.

Cause: scripts/characterise.py ran benches/model/currents.sp with the same check as the ramp transients, which refuses a log in which ngspice fell back to its transient operating point. In that log the fallback came after the last sweep, once every trip point and current had been printed, so nothing the characterisation read depended on it. The check matters for the ramp transients, whose start it sets; a DC sweep solves each point for itself.

Fix: commit c6a9f2e runs the DC deck without that check; the ramp transients keep it, with their probe and restart. On a fresh clone the rerun of residual under the fault then ran every tt and slow sample, slow sample 5 included (2.73 kHz).
