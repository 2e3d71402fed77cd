# Filter fault voided the model bench

With the filter resistor slipped to about 270 Ohm (the planted fault), the model bench at tt read
a phase margin of 19.3 deg, but at ss_hot and ff_cold the logic's cold start around the model did
not lock within its 80 us limit, and the bench exited with an error. Every figure of those runs
was then void, so signoff saw the phase margin row as an error at two corners rather than a row
that went from pass to fail, and the fault check failed (CI's signoff run of commit adbce5c).

A cold start that ends without lock is a result of the loop, not a failed simulation. The bench
now prints its other figures in that case and leaves lock_time_us out, which the lock time row
reports as a missing value. A crash of the logic's simulation still stops the bench.
