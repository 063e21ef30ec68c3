"""The Liberty characteriser, cut by measurement (see plexbit.views.liberty and the
README's "The characteriser"): delay, constraint, pulse, capacitance, leakage, energy
and power measure; lib and tables write; stimuli, simulation and search run; kinds/
hold what each cell kind adds (its function model and the scenarios that set it up).
"""
