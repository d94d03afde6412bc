* empty corner header for tests
.param vdd=1.8
