"""Layout generator of uwb_lna on the kit's SG13_dev PCells, in KLayout Python (run.py is the entry).
Every coordinate and length is in um unless its name ends in _m."""
