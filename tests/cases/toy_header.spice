* toy stand-in for the sign-off header
.param supply=1.2
.temp 27
