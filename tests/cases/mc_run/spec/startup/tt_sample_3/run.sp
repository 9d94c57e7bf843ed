* run at tt, written by tests/cases/mc_make_cases.py
.option seed=3 
