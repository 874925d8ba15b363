    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; when : "!B"; }
    }
