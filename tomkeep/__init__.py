"""Measurements, raw-file reader, access schedule and bench posts."""
import os

# The posts handle a few thousand points each. OpenBLAS would start a thread
# for every core as numpy is imported, and those threads spin: about 0.5
# CPU-s in each of the 1,300 posts of a CI run, measured with /usr/bin/time.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
