* Tester pins held low through the tester's source resistance, 2 pF on atb
vtest_low tester_low 0 0
rten tester_low ten 1k
rtsel0 tester_low tsel0 1k
rtsel1 tester_low tsel1 1k
rtsel2 tester_low tsel2 1k
rtsel3 tester_low tsel3 1k
rtsel4 tester_low tsel4 1k
rtsel5 tester_low tsel5 1k
catb atb 0 2p
