// Power sequencer of the ludpulse transmitter: deep power-down, arming, OOK gating and re-arm.
// Leakage moves out by 17.9 mV/us at ff_85C_1v98 (out_leak bench on the crossed corners, drawn sum
// block extracted, 2026-12-21). A drift of 15 mV, 5% of the least swing, takes 0.84 us, and half of it
// is 15 whole clocks, so READY re-arms after 14 clocks without prebias.
module ludpulse_seq #(
  parameter int ARM_CLOCKS  = 4,  // prebias hold, 106 ns at 37.8 MHz
  parameter int IDLE_CLOCKS = 14  // longest READY stretch without prebias
) (
  input  logic clk,
  input  logic rst_n,
  input  logic sleep,
  input  logic data,
  output logic pd,
  output logic prebias,
  output logic tx_en,
  output logic ready
);

  localparam int COUNT_BITS = $clog2(IDLE_CLOCKS > ARM_CLOCKS ? IDLE_CLOCKS : ARM_CLOCKS);

  typedef enum logic [1:0] {
    SLEEP,
    ARM,
    READY,
    DRAIN
  } state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic                  data_q;

  // STATE AND REGISTERED OUTPUTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= SLEEP;
      count   <= '0;
      pd      <= 1'b1;
      prebias <= 1'b0;
      ready   <= 1'b0;
      data_q  <= 1'b0;
    end else begin
      case (state)
        SLEEP: begin
          if (!sleep) begin
            state   <= ARM;
            pd      <= 1'b0;
            prebias <= 1'b1;
            count   <= '0;
          end
        end

        ARM: begin
          if (sleep) begin
            state   <= DRAIN;
            prebias <= 1'b0;
          end else if (count == COUNT_BITS'(ARM_CLOCKS - 1)) begin
            state   <= READY;
            prebias <= 1'b0;
            ready   <= 1'b1;
            data_q  <= data;
            count   <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        READY: begin
          if (sleep) begin
            state   <= DRAIN;
            prebias <= 1'b0;
            ready   <= 1'b0;
            data_q  <= 1'b0;
          end else begin
            data_q <= data;

            // Re-arm raises prebias alone, because dropping tx_en would blank a symbol.
            if (prebias) begin
              if (count == COUNT_BITS'(ARM_CLOCKS - 1)) begin
                prebias <= 1'b0;
                count   <= '0;
              end else begin
                count <= count + 1'b1;
              end
            end else if (count == COUNT_BITS'(IDLE_CLOCKS - 1)) begin
              prebias <= 1'b1;
              count   <= '0;
            end else begin
              count <= count + 1'b1;
            end
          end
        end

        // pd rises a whole clock after the edge that saw sleep, so a pulse in flight ends first.
        DRAIN: begin
          state <= SLEEP;
          pd    <= 1'b1;
          count <= '0;
        end

        default: state <= SLEEP;
      endcase
    end
  end

  // tx_en drops as soon as sleep rises, ahead of any clock edge.
  assign tx_en = data_q & ~sleep;

endmodule
