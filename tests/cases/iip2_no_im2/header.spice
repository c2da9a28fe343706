* typical rf_dbm=-40.0 rf_sign=1.0 sample 2
.option seed=2
.temp 27
.param vdd=1.2
.param rf_dbm=-40.0
.param rf_sign=1.0
