# Cases of doc/crossings.py (tests/test_crossings.py)

A hand-written runs folder in the form that `make crossings` leaves under build/crossings/, for
one corner, ss_hot_low, with signoff's printed line (the .txt) and the logs it reads:

- op_c0: a good run; headroom_mv 44.2 mV (beyond its 50 mV minimum), i_m6_ua 279.6 uA (within)
- loop_c512: a run that signoff voided (an ngspice error): its figures are a failed run
- step_c0: a good run whose post script printed settle_up_ns and settle_down_ns but no settle_ns
- startup: a good run with a failed measure (ibias_ua) and tsettle_1us_us printed twice
- cal_c512 has no .txt: the run was not started
