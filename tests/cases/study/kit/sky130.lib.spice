* test input of tests/test_study.py, standing in for the kit file of this name
