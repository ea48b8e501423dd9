"""tiltproof-bias measurement code: reads of ngspice waveforms into sign-off figures."""
