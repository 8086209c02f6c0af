* Tester: the tone-off reading of the replica and of the detector is held and
* used as the precharge level of the same source's tone-on read, so that read
* starts within a few mV of its final value. The sampler has a buffered input,
* because a bare hold capacitor took a third of the bus charge and the bus
* buffers did not restore it within the 20 ns sample. The decks drive
* sample_rep, sample_det, precharge_rep and precharge_det.
esense atb_sense 0 atb 0 1
shold_rep atb_sense hold_rep sample_rep 0 tester_switch
chold_rep hold_rep 0 1p
ehold_rep level_rep 0 hold_rep 0 1
sprecharge_rep atb level_rep precharge_rep 0 tester_switch
shold_det atb_sense hold_det sample_det 0 tester_switch
chold_det hold_det 0 1p
ehold_det level_det 0 hold_det 0 1
sprecharge_det atb level_det precharge_det 0 tester_switch
