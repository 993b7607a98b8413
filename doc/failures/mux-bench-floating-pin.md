# Mux bench operating point with TPIN floating

The first mux bench began its select cycle at t = 0 with every select low in the operating point, so TPIN and its 2 pF hung on off transistors alone. At ss_cold gmin stepping and source stepping both failed and ngspice fell back to a transient operating point, which signoff flagged (`signoff run signoff/test_mux.toml`, first whole run).

Fix: the bench starts on the NB step with SEL3 already high, so the NB follower drives TPIN in the operating point. The next whole run converged at every corner without the fallback.
