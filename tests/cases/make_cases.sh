#!/bin/sh
# Generates the ngspice test cases in this folder from the decks beside them:
#   rc_tran.cir     -> rc_tran.txt
#   ports_ac.cir    -> ports_ac.txt
#   noise_match.cir -> noise_match.txt
#   nc_ideal.cir    -> nc_ideal_1.txt nc_ideal_2.txt nc_ideal_3.txt
#   twotone_cubic.cir -> twotone_cubic.txt
# Run with ngspice 45 from anywhere: sh tests/cases/make_cases.sh. split_names.cir is run by
# its own test, into a temporary folder.
set -e
cd "$(dirname "$0")"
for deck in rc_tran ports_ac noise_match nc_ideal twotone_cubic; do
    ngspice -b "$deck.cir" > /dev/null
done
