library (typ_1p20V_25C) {
  capacitive_load_unit (1,pf);
  default_operating_conditions : typ_1p20V_25C;
  cell (pterf_1) {
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.00247.9;
    }
  }
}
