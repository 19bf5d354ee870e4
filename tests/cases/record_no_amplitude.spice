* record deck with no amplitude
.param settle=200
.param count=4096
.param tone_bin=4
.param mean=0.5
