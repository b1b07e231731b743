#!/bin/sh
# THD of the last 10 periods at the f0 that the deck found
set -eu
exec python3 -m measure thd thd_tran.txt --freq "${ACBENCH_F0_MHZ}e6" --periods 10
