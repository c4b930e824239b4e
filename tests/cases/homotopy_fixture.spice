* toy trim fixture whose operating point skips Newton iteration and goes straight to gmin stepping
.option noopiter
.include toy_fixture.spice
