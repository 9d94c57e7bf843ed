* run at ff_cold, written by tests/cases/mc_make_cases.py
.option seed=2 
