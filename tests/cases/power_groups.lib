/* Cases for flow/power_groups.py: a flip-flop clock pin whose conditions
   leave out the states with RESET_B low and Q high, a pin whose conditions
   cover every state, a pin with a default group alone, and an output pin
   with a conditional group for another related pin. */
library (cases) {
  capacitive_load_unit (1,pf);
  cell (flop) {
    pin (CLK) {
      direction : "input";
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (scalar) { values ( "1.0" ); }
      }
      internal_power () {
        when : "(D * RESET_B * !Q)";
        rise_power (scalar) { values ( "2.0" ); }
      }
      internal_power () {
        when : "(D * !RESET_B * !Q)";
        rise_power (scalar) { values ( "3.0" ); }
      }
      internal_power () {
        when : "!D&RESET_B&Q";
        rise_power (scalar) { values ( "4.0" ); }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q)";
        rise_power (scalar) { values ( "5.0" ); }
      }
      internal_power () {
        when : "(!D * !RESET_B * !Q)";
        rise_power (scalar) { values ( "6.0" ); }
      }
      internal_power () {
        rise_power (scalar) { values ( "7.0" ); }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        when : "D";
        rise_power (scalar) { values ( "8.0" ); }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (scalar) { values ( "9.0" ); }
      }
    }
  }
  cell (gate) {
    pin (A) {
      direction : "input";
      internal_power () {
        when : "B";
        rise_power (scalar) { values ( "10.0" ); }
      }
      internal_power () {
        when : "B'";
        rise_power (scalar) { values ( "11.0" ); }
      }
      internal_power () {
        rise_power (scalar) { values ( "12.0" ); }
      }
    }
    pin (B) {
      direction : "input";
      internal_power () {
        rise_power (scalar) { values ( "13.0" ); }
      }
    }
  }
}
