# Macro bench over its CPU budget once extracted

With the slice extracted, the macro bench holds about 1,600 PSP devices instead of 1,380, because the drawn slice splits the wide devices into fingers. In a batch that ran every deck of a sign-off run four at a time, it took 14 to 17 times the CPU of column_fast at the same corner, over the 13 times that the plan allows.

We let the macro deck integrate with the trapezoidal method instead of gear, which every other bench keeps. That took 14% off, and the same batch then gave 10.8 to 11.9 times column_fast. At all five corners both methods gave 0 errors and read access within 0.3% (ss_cold fast mode: 1.9532 ns with gear, 1.9485 ns with trap).
