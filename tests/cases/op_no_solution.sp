* operating point with no solution
* Node a has no DC solution: below 0.5 V the source drives 1 mA into 1 kOhm,
* above it none. A transient settles at the threshold, the operating point cannot.
RA a 0 1k
CA a 0 1p
BA 0 a i=(v(a) > 0.5) ? 0 : 1m
.option abstol=1e-15 gmin=1e-15
.control
op
print v(a)
.endc
.end
