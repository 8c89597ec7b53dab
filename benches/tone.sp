* Whole filter, 1 kHz tone, gain against the ideal filter
.param tone_hz=1k tone_amplitude=0.25
.include tone_record.inc
.tran 50n 2.5m
.end
