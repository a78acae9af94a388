/* Flip-flop cells clocked on each form of a PC edge, for the capture-edge tests */
library (edges) {
  cell (rising) {
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "D";
    }
  }
  cell (falling) {
    ff (IQ, IQN) {
      clocked_on : "!PC";
      next_state : "D";
    }
  }
  cell (primed) {
    ff (IQ, IQN) {
      clocked_on : "PC'";
      next_state : "D";
    }
  }
  cell (other_clock) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (no_flop) {
    area : 1.0;
  }
}
