* Whole filter, 10 kHz tone, corner frequency from the sampled gain
.param tone_hz=10k tone_amplitude=0.25
.include tone_record.inc
.tran 50n 1.3m
.end
