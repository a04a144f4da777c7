// CHARM start-up sequencer.
// READY rises once OK, passed through a two-flop synchroniser, has been high
// with EN high for COUNT consecutive clock cycles. Any low level on OK, EN or
// rst_n clears the synchroniser at once, and its last flop in turn clears the
// count and READY, so READY falls within a few gate delays and even a dip
// shorter than a clock period restarts the count. Every release, rst_n's
// included, reaches the count only on a clock edge through the synchroniser.

`timescale 1ns / 1ps

module charm_seq #(
    parameter int COUNT = 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic ok,
    output logic ready
);

  localparam int WIDTH = $clog2(COUNT + 1);

  // OK synchroniser, cleared by any low level on OK, EN or rst_n
  // The clear is a plain AND of three asynchronous levels. A glitch on it can
  // only clear the synchroniser, which is the safe direction.
  logic       ok_clear_n;
  logic [1:0] ok_sync;

  assign ok_clear_n = rst_n & ok & en;

  always_ff @(posedge clk or negedge ok_clear_n)
    if (!ok_clear_n) ok_sync <= 2'b00;
    else ok_sync <= {ok_sync[0], 1'b1};

  // count of steady cycles
  // The last synchroniser flop drives the clear of both registers and none of
  // their data inputs. It falls with the clear above and rises only on a clock
  // edge, so the release is timed as recovery and removal against clk.
  logic [WIDTH-1:0] count;

  always_ff @(posedge clk or negedge ok_sync[1])
    if (!ok_sync[1]) begin
      count <= '0;
      ready <= 1'b0;
    end else if (count != WIDTH'(COUNT)) begin
      count <= count + 1'b1;
      ready <= (count == WIDTH'(COUNT - 1));
    end

endmodule
