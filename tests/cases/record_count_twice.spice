* record deck with its count given twice
.param settle=200
.param count=4096
.param count=2048
.param tone_bin=4
.param mean=0.5
.param amplitude=0.25
