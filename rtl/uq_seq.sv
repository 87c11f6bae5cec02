// Wake-up sequencer of the uluquad delay-locked loop.
`timescale 1ns / 1ps

module uq_seq (
    input  logic ref_clk,   // REF through its clock buffer
    input  logic rst_n,     // PD_N high and no loss of signal
    input  logic lock_err,  // window flop of uq_pfd
    input  logic rail_high, // VCTRL pumped to its top rail
    input  logic rail_low,  // VCTRL pumped to its floor
    output logic preset,
    output logic pfd_arm,
    output logic ready,
    output logic lag_up,    // preset one step higher in chain lag
    output logic lag_down   // preset one step lower in chain lag
);

  // STATE ENCODING
  typedef enum logic [1:0] {
    OFF     = 2'd0,
    PRESET  = 2'd1,
    ACQUIRE = 2'd2,
    LOCKED  = 2'd3
  } state_t;

  localparam int PresetCycles  = 12;
  localparam int RetryCycles   = 32;   // PRESET after a timeout
  localparam int LockCycles    = 8;
  localparam int UnlockCycles  = 4;
  localparam int AcquireCycles = 256;
  localparam int RailCycles    = 8;    // VCTRL held at a rail before a retry

  // PRESET TRIM
  typedef enum logic [1:0] {
    TRIM_NOMINAL = 2'd0,
    TRIM_LOW     = 2'd1,  // Rd/1.75, lower chain lag
    TRIM_HIGH    = 2'd2   // 2.15 Rd, higher chain lag
  } trim_t;

  state_t state;
  logic [7:0] count;
  logic [2:0] streak;
  logic [1:0] reset_sync;
  logic [1:0] high_sync;
  logic [1:0] low_sync;
  logic [2:0] rail_count;
  trim_t trim;
  logic retry;              // PRESET entered from a failed acquisition

  // RESET SYNCHRONIZER
  // Reset is asserted at once and released on the second falling REF edge,
  // so the state register never leaves reset close to a clock edge.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  // RAIL SYNCHRONIZERS
  always_ff @(negedge ref_clk or negedge reset_sync[1]) begin
    if (!reset_sync[1]) begin
      high_sync <= 2'b00;
      low_sync  <= 2'b00;
    end else begin
      high_sync <= {high_sync[0], rail_high};
      low_sync  <= {low_sync[0], rail_low};
    end
  end

  // STATE MACHINE
  // LOCK_ERR is sampled on the falling REF edge, half a period away from
  // the window flop, which changes just after the rising edge.
  always_ff @(negedge ref_clk or negedge reset_sync[1]) begin
    if (!reset_sync[1]) begin
      state      <= OFF;
      count      <= '0;
      streak     <= '0;
      rail_count <= '0;
      trim       <= TRIM_NOMINAL;
      retry      <= 1'b0;
    end else begin
      case (state)
        OFF: begin
          state <= PRESET;
          count <= '0;
        end

        // A retry holds PRESET longer, because the preset servo takes up to
        // 0.83 us to settle after the select changes.
        PRESET: begin
          if (count == (retry ? RetryCycles : PresetCycles) - 1) begin
            state  <= ACQUIRE;
            count  <= '0;
            streak <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        ACQUIRE: begin
          if (lock_err) streak <= '0;
          else streak <= streak + 1'b1;

          if (high_sync[1] == low_sync[1]) rail_count <= '0;
          else if (rail_count != RailCycles - 1) rail_count <= rail_count + 1'b1;

          // A pumped rail tells which side of the capture range the release
          // was on: the top rail means too little lag, so the next preset
          // is higher in lag, and the floor means too much.
          if (!lock_err && streak == LockCycles - 1) begin
            state      <= LOCKED;
            streak     <= '0;
            rail_count <= '0;
          end else if (rail_count == RailCycles - 1) begin
            state      <= PRESET;
            count      <= '0;
            rail_count <= '0;
            retry      <= 1'b1;
            if (high_sync[1]) begin
              if (trim == TRIM_LOW) trim <= TRIM_NOMINAL;
              else trim <= TRIM_HIGH;
            end else begin
              if (trim == TRIM_HIGH) trim <= TRIM_NOMINAL;
              else trim <= TRIM_LOW;
            end
          end else if (count == AcquireCycles - 1) begin
            state <= PRESET;
            count <= '0;
            retry <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        LOCKED: begin
          if (!lock_err) streak <= '0;
          else streak <= streak + 1'b1;

          if (lock_err && streak == UnlockCycles - 1) begin
            state  <= ACQUIRE;
            count  <= '0;
            streak <= '0;
          end
        end

        default: state <= OFF;
      endcase
    end
  end

  // OUTPUTS
  always_comb begin
    preset   = (state == OFF) || (state == PRESET);
    pfd_arm  = (state == ACQUIRE) || (state == LOCKED);
    ready    = (state == LOCKED);
    lag_down = (trim == TRIM_LOW);
    lag_up   = (trim == TRIM_HIGH);
  end

endmodule
