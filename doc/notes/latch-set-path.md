# Latch set path one gate slower than reset

The set path (s to chg) took 0.54 ns at tt against 0.41 ns for the reset path.

Cause: a set goes through qb first and then through the series PMOS stack that drives q.

Fix: the reset-side PMOS stack, through which q rises, is 10 µm, the NMOS are 3 µm, the set-side stack is 3 µm, and the first chg inverter and the chgb pass gate are 1.5 times larger. With the comparator inverters as drivers the set path is 0.50 ns at tt and 0.72 ns at slow.
