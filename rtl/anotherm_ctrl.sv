`timescale 1ns/10ps

module anotherm_ctrl #(
  parameter int N = 11
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        start,
  input  logic        clk_ptat,
  input  logic        clk_ref,
  output logic [13:0] code,
  output logic        done
);

  localparam int GUARD_CYCLES  = 64;
  localparam int WINDOW_CYCLES = 2 ** N;
  localparam int STEP_BITS     = (N > 6) ? N : 6;

  // above N = 13 the window outlasts the watchdog (2^16 clk cycles) at clk 100 MHz
  // with the slowest reference ring
  if (N < 1 || N > 13) begin : gen_n_range
    $fatal(1, "anotherm_ctrl: N must lie in 1 to 13");
  end

  typedef enum logic [1:0] {IDLE, CLEAR, REQUEST, MEASURE} ctrl_state_e;
  typedef enum logic [1:0] {REF_IDLE, REF_GUARD, REF_OPEN, REF_CLOSED} ref_state_e;

  logic                 clk_rst_n;
  logic                 enable_clear_n;
  logic                 ring_clear_n;
  logic                 enable_ok;
  logic                 enable_prev;
  logic                 start_prev;
  logic                 request;
  logic                 run;
  logic [15:0]          watchdog;
  ctrl_state_e          state;
  logic [1:0]           clk_reset_pipe;
  logic [1:0]           enable_pipe;
  logic [1:0]           acknowledge_sync;
  logic [1:0]           window_closed_sync;
  logic [1:0]           count_closed_sync;

  logic                 ref_rst_n;
  logic [1:0]           ref_reset_pipe;
  logic [1:0]           request_sync;
  ref_state_e           ref_state;
  logic [STEP_BITS-1:0] ref_steps;
  logic                 acknowledge;
  logic                 window;
  logic                 window_closed;

  logic                 ptat_rst_n;
  logic [1:0]           ptat_reset_pipe;
  logic [1:0]           window_sync;
  logic                 window_seen;
  logic                 count_closed;
  logic [13:0]          count;

  // reset and clear sources
  // the ring domains are held in reset outside a conversion, which clears the
  // count at every start and keeps an aborted window from carrying over
  assign enable_clear_n = rst_n & en;
  assign ring_clear_n   = enable_clear_n & run;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clk_reset_pipe <= 2'b00;
    end else begin
      clk_reset_pipe <= {clk_reset_pipe[0], 1'b1};
    end
  end
  assign clk_rst_n = clk_reset_pipe[1];

  // en low clears this pipe directly to catch drops shorter than a clk cycle
  always_ff @(posedge clk or negedge enable_clear_n) begin
    if (!enable_clear_n) begin
      enable_pipe <= 2'b00;
    end else begin
      enable_pipe <= {enable_pipe[0], 1'b1};
    end
  end
  assign enable_ok = enable_pipe[1];

  always_ff @(posedge clk_ref or negedge ring_clear_n) begin
    if (!ring_clear_n) begin
      ref_reset_pipe <= 2'b00;
    end else begin
      ref_reset_pipe <= {ref_reset_pipe[0], 1'b1};
    end
  end
  assign ref_rst_n = ref_reset_pipe[1];

  always_ff @(posedge clk_ptat or negedge ring_clear_n) begin
    if (!ring_clear_n) begin
      ptat_reset_pipe <= 2'b00;
    end else begin
      ptat_reset_pipe <= {ptat_reset_pipe[0], 1'b1};
    end
  end
  assign ptat_rst_n = ptat_reset_pipe[1];

  // reference domain
  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      request_sync <= 2'b00;
    end else begin
      request_sync <= {request_sync[0], request};
    end
  end

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_state     <= REF_IDLE;
      ref_steps     <= '0;
      acknowledge   <= 1'b0;
      window        <= 1'b0;
      window_closed <= 1'b0;
    end else begin
      unique case (ref_state)
        REF_IDLE: begin
          if (request_sync[1]) begin
            ref_state   <= REF_GUARD;
            acknowledge <= 1'b1;
          end
        end
        REF_GUARD: begin
          if (ref_steps == STEP_BITS'(GUARD_CYCLES - 1)) begin
            ref_state <= REF_OPEN;
            ref_steps <= '0;
            window    <= 1'b1;
          end else begin
            ref_steps <= ref_steps + 1'b1;
          end
        end
        REF_OPEN: begin
          if (ref_steps == STEP_BITS'(WINDOW_CYCLES - 1)) begin
            ref_state     <= REF_CLOSED;
            ref_steps     <= '0;
            window        <= 1'b0;
            window_closed <= 1'b1;
          end else begin
            ref_steps <= ref_steps + 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

  // ptat domain
  // a dead ptat ring never releases ptat_rst_n and count_closed stays low,
  // the watchdog then ends the conversion with code 0
  always_ff @(posedge clk_ptat or negedge ptat_rst_n) begin
    if (!ptat_rst_n) begin
      window_sync  <= 2'b00;
      window_seen  <= 1'b0;
      count_closed <= 1'b0;
      count        <= '0;
    end else begin
      window_sync  <= {window_sync[0], window};
      window_seen  <= window_seen | window_sync[1];
      count_closed <= window_seen & ~window_sync[1];
      if (window_sync[1] && count != 14'h3fff) begin
        count <= count + 1'b1;
      end
    end
  end

  // clk domain
  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      acknowledge_sync   <= 2'b00;
      window_closed_sync <= 2'b00;
      count_closed_sync  <= 2'b00;
    end else begin
      acknowledge_sync   <= {acknowledge_sync[0], acknowledge};
      window_closed_sync <= {window_closed_sync[0], window_closed};
      count_closed_sync  <= {count_closed_sync[0], count_closed};
    end
  end

  // conversion sequencer
  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      state       <= IDLE;
      start_prev  <= 1'b1;  // a start held over reset release is no edge
      enable_prev <= 1'b0;
      request     <= 1'b0;
      run         <= 1'b0;
      watchdog    <= '0;
      code        <= '0;
      done        <= 1'b0;
    end else begin
      start_prev  <= start;
      enable_prev <= enable_ok;
      // run lags the state by one cycle to keep the count bus still while code samples it
      run         <= (state == REQUEST) || (state == MEASURE);

      // en falling in IDLE clears the result, in a conversion it reports an abort
      if (state == IDLE) begin
        if (enable_prev && !enable_ok) begin
          code <= '0;
          done <= 1'b0;
        end else if (start && !start_prev && enable_ok) begin
          state    <= CLEAR;
          watchdog <= '0;
          code     <= '0;
          done     <= 1'b0;
        end
      end else if (!enable_ok || &watchdog) begin
        state   <= IDLE;
        request <= 1'b0;
        code    <= '0;
        done    <= 1'b1;
      end else begin
        watchdog <= watchdog + 1'b1;
        unique case (state)
          // wait for the flags of the last conversion to leave the synchronisers
          CLEAR: begin
            if (!acknowledge_sync[1] && !window_closed_sync[1] && !count_closed_sync[1]) begin
              state   <= REQUEST;
              request <= 1'b1;
            end
          end
          REQUEST: begin
            if (acknowledge_sync[1]) begin
              state   <= MEASURE;
              request <= 1'b0;
            end
          end
          MEASURE: begin
            if (window_closed_sync[1] && count_closed_sync[1]) begin
              state <= IDLE;
              code  <= count;
              done  <= 1'b1;
            end
          end
          default: ;
        endcase
      end
    end
  end

endmodule
