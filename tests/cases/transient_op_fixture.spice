* toy trim fixture whose operating point skips Newton iteration, gmin and source stepping and is found by a transient
.option noopiter gminsteps=0 srcsteps=0
.optran 1 1 1 100p 2n 0
.include toy_fixture.spice
