"""Measurements, raw-file reader, access schedule and bench posts."""
import os

# The posts handle a few thousand points each. OpenBLAS would start a thread
# for every core as numpy is imported, and those threads spin: a write_trip
# post took 1.19 user-s, and 0.24 with one thread, measured with /usr/bin/time;
# a CI run has about 1,300 posts.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
