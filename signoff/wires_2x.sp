* Wire-load multiplier for the doubled-wire run
.param wiremult=2
