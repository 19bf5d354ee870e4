magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -9000 -9000 9000 9000
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n0a
timestamp 0
transform 1 0 -5000 0 1 -1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n0b
timestamp 0
transform -1 0 5000 0 -1 1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n1a
timestamp 0
transform 1 0 -4000 0 1 -1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n1b
timestamp 0
transform -1 0 4000 0 -1 1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n2a
timestamp 0
transform 1 0 -3000 0 1 -1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n2b
timestamp 0
transform -1 0 3000 0 -1 1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n3a
timestamp 0
transform 1 0 -2000 0 1 -1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n3b
timestamp 0
transform -1 0 2000 0 -1 1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n4a
timestamp 0
transform 1 0 -1000 0 1 -1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n4b
timestamp 0
transform -1 0 1000 0 -1 1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n5a
timestamp 0
transform 1 0 0 0 1 -1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n5b
timestamp 0
transform -1 0 0 0 -1 1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n6a
timestamp 0
transform 1 0 1000 0 1 -1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n6b
timestamp 0
transform -1 0 -1000 0 -1 1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n7a
timestamp 0
transform 1 0 2000 0 1 -1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n7b
timestamp 0
transform -1 0 -2000 0 -1 1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n8a
timestamp 0
transform 1 0 3000 0 1 -1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n8b
timestamp 0
transform -1 0 -3000 0 -1 1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n9a
timestamp 0
transform 1 0 4000 0 1 -1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n9b
timestamp 0
transform -1 0 -4000 0 -1 1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n10a
timestamp 0
transform 0 -1 -3000 1 0 -1000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  n10b
timestamp 0
transform -1 0 3300 0 -1 900
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc0a
timestamp 0
transform 1 0 -5000 0 1 -2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc0b
timestamp 0
transform -1 0 5000 0 -1 2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc1a
timestamp 0
transform 1 0 -4000 0 1 -2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc1b
timestamp 0
transform -1 0 4000 0 -1 2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc2a
timestamp 0
transform 1 0 -3000 0 1 -2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc2b
timestamp 0
transform -1 0 3000 0 -1 2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc3a
timestamp 0
transform 1 0 -2000 0 1 -2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc3b
timestamp 0
transform -1 0 2000 0 -1 2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc4a
timestamp 0
transform 1 0 -1000 0 1 -2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc4b
timestamp 0
transform -1 0 1000 0 -1 2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc5a
timestamp 0
transform 1 0 0 0 1 -2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc5b
timestamp 0
transform -1 0 0 0 -1 2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc6a
timestamp 0
transform 1 0 1000 0 1 -2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc6b
timestamp 0
transform -1 0 -1000 0 -1 2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc7a
timestamp 0
transform 1 0 2000 0 1 -2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc7b
timestamp 0
transform -1 0 -2000 0 -1 2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc8a
timestamp 0
transform 1 0 3000 0 1 -2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc8b
timestamp 0
transform -1 0 -3000 0 -1 2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc9a
timestamp 0
transform 1 0 4000 0 1 -2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc9b
timestamp 0
transform -1 0 -4000 0 -1 2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc10a
timestamp 0
transform 1 0 5000 0 1 -2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  nc10b
timestamp 0
transform -1 0 -5000 0 -1 2000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  p0a
timestamp 0
transform 1 0 -5000 0 1 -3000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  p0b
timestamp 0
transform -1 0 5000 0 -1 3000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  p2a
timestamp 0
transform 1 0 -3000 0 1 -3000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  p2b
timestamp 0
transform -1 0 3000 0 -1 3000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  p3a
timestamp 0
transform 1 0 -2000 0 1 -3000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  p3b
timestamp 0
transform -1 0 2000 0 -1 3000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  pc0a
timestamp 0
transform 1 0 -5000 0 1 -4000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  pc0b
timestamp 0
transform -1 0 5000 0 -1 4000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  pc1a
timestamp 0
transform 1 0 -4000 0 1 -4000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  pc1b
timestamp 0
transform -1 0 4000 0 -1 4000
box 0 0 400 200
use sky130_fd_pr__nfet_g5v0d10v5_TEST  dn1
timestamp 0
transform 1 0 -7000 0 1 -1000
box 0 0 400 200
<< end >>
