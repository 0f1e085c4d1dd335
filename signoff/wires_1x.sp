* Wire-load multiplier for the nominal run
.param wiremult=1
