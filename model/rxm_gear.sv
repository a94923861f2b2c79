`timescale 1ps/1fs
// Gear timer, decision by decision: it starts at the D180 decision that ends the second
// half-rate cycle in a row whose D0 and D180 differ, and track is due gear_at D180 decisions
// later, plus the timer's own latency, which the receiver model adds. An equal pair before
// then clears the start and the count, as the transistor timer clears run, so it starts again
// on the next two differing pairs. preset clears it at once.
module rxm_gear;

  int run = 0;
  int left = -1;

  function automatic void clear();
    run = 0;
    left = -1;
  endfunction

  // one pair of decisions; 1 on the decision from which track is due
  function automatic bit decide(bit d0, bit d180, logic [2:0] gear_at);
    if (left < 0) begin
      run = (d0 != d180) ? run + 1 : 0;
      if (run >= 2) left = int'(gear_at);
    end else if (d0 == d180) begin
      clear();
    end else begin
      left--;
    end
    return left == 0;
  endfunction

endmodule
