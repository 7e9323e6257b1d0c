* WALK code for every corner, written by `make trim` (kulta/trim.py) from the walk bench at tt, every block as its schematic
* run 2026-12-20: walk in ps by code: 0 27.5, 1 21.8, 2 16.4, 3 15.3, 4 14.2, 5 14.7, 6 19.5, 7 24.7
.param walk2_code=1 walk1_code=0 walk0_code=0
