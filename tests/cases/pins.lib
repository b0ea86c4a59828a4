/* ---------------------------------------------------------------------------
   pins.lib  pin directions for the playback's Liberty reader
   --------------------------------------------------------------------------- */

library (ws_pins) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_map (VDD, 1.2);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }

  /* output pin written before the input, as in the kit */
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.011, 0.032", \
                  "0.024, 0.047");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
  }

  cell (sg13g2_mux2_1) {
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
    }
    pin (A0) {
      direction : input;
    }
    pin (A1) {
      direction : input;
    }
    pin (S) {
      direction : input;
    }
  }

  cell (ws_two_outputs) {
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "D";
    }
    pin (QN) {
      direction : output;
      function : "!D";
    }
  }

  cell (ws_no_output) {
    pin (A) {
      direction : input;
    }
  }

  cell (ws_bidirectional) {
    pin (A) {
      direction : input;
    }
    pin (Z) {
      direction : inout;
    }
  }
}
