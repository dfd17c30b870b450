# Model read condition taken from WLE instead of the wordline

The first model let a read complete only if WLE was still high when DLB reached the buffer's trip, t_wordline + t_bitline after WLE rose. The wordline falls about as late after WLE falls as it rises after WLE rises, so the transistors keep discharging the bitline for that long after WLE has gone. The model therefore failed reads that the transistors complete, and it had no way to see the real hazard of a slow wordline, which is a wordline still on when the next precharge starts.

The decoder run now also measures the wordline's release after WLE falls (t_release), and the model takes the wordline to be on from t_wordline after WLE rises to t_release after it falls. A read needs DLB at the trip within that window, and a wordline still on when PRE rises leaves both words of its row unknown. The tests in `tests/test_model_bench.py` hold both cases with parameter files in `tests/cases/model/`.
