* WALK code for every corner, written by `make trim` (kulta/trim.py) from the walk bench at tt
* run 2026-12-20: walk in ps by code: 0 27.9, 1 failed, 2 16.9, 3 15.5, 4 14.5, 5 14.3, 6 failed, 7 failed
.param walk2_code=1 walk1_code=0 walk0_code=1
