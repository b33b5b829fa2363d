// Descending step search for the notch trim code.
module cal_search #(
    parameter int W      = 8,   // settle cycles after every trim change
    parameter int W0     = 72,  // settle cycles after reset, start or preset
    parameter int SAMPLE = 4    // cycles a hold switch stays closed
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       preset_en,
    input  logic [4:0] preset_code,
    output logic [4:0] trim,
    output logic       sample_a,
    output logic       sample_b,
    output logic       strobe,
    output logic       swap,
    output logic       cal_en,
    output logic       done
);

  // W0 covers the 1000 ns start-up of the self-biased blocks (57 cycles at
  // 17.78 ns) plus one W for the detector, with 7 cycles spare.

  // Each hold tracks the rectifier whenever it is not holding a value for a
  // decision: both through SETTLE, hold A through WAIT_A and SAMPLE_A, hold B
  // everywhere but the strobes. A hold then opens settled, and hold B moves
  // from the kept code's residue to the trial's, one step, before it opens.

  localparam int CountBits = $clog2(W0 > W ? W0 + 1 : W + 1) + 1;
  localparam logic [2:0] LastStep = 3'd4;

  typedef enum logic [3:0] {
    SETTLE,
    WAIT_A,
    SAMPLE_A,
    WAIT_B,
    SAMPLE_B,
    GUARD,
    STROBE_1,
    SWAP,
    STROBE_2,
    FINISHED
  } state_t;

  state_t               state;
  logic [CountBits-1:0] count;
  logic [4:0]           code;        // best code so far
  logic [2:0]           step_index;  // steps 8, 4, 2, 1, 1
  logic                 down;        // trial is code - step
  logic                 first_strobe;
  logic                 start_seen, preset_seen;

  // TRIAL CODES
  logic [4:0] step;
  logic [5:0] up_code, down_code;
  logic       up_ok, down_ok, better;

  always_comb begin
    case (step_index)
      3'd0:    step = 5'd8;
      3'd1:    step = 5'd4;
      3'd2:    step = 5'd2;
      default: step = 5'd1;
    endcase
    up_code   = {1'b0, code} + {1'b0, step};
    down_code = {1'b0, code} - {1'b0, step};
    up_ok     = up_code < 6'd32;
    down_ok   = down_code < 6'd32;
    // Both strobes must agree, so comparator offset alone never moves the code.
    better    = first_strobe && !cmp;
  end

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= SETTLE;
      count        <= '0;
      code         <= 5'd16;
      step_index   <= 3'd0;
      down         <= 1'b0;
      first_strobe <= 1'b0;
      start_seen   <= 1'b0;
      preset_seen  <= 1'b0;
      trim         <= 5'd16;
      sample_a     <= 1'b1;
      sample_b     <= 1'b1;
      strobe       <= 1'b0;
      swap         <= 1'b0;
      cal_en       <= 1'b1;
      done         <= 1'b0;
    end else begin
      start_seen  <= start;
      preset_seen <= preset_en;

      if ((preset_en && !preset_seen) || (start && !start_seen)) begin
        state      <= SETTLE;
        count      <= '0;
        step_index <= preset_en ? LastStep : 3'd0;
        code       <= preset_en ? preset_code : 5'd16;
        trim       <= preset_en ? preset_code : 5'd16;
        down       <= 1'b0;
        sample_a   <= 1'b1;
        sample_b   <= 1'b1;
        strobe     <= 1'b0;
        swap       <= 1'b0;
        cal_en     <= 1'b1;
        done       <= 1'b0;
      end else begin
        count <= count + 1'b1;

        case (state)
          SETTLE, WAIT_A: begin
            if (count == CountBits'(state == SETTLE ? W0 - 1 : W - 1)) begin
              state <= SAMPLE_A;
              count <= '0;
            end
          end

          SAMPLE_A: begin
            if (count == CountBits'(SAMPLE - 1)) begin
              sample_a <= 1'b0;
              count    <= '0;
              // A move out of range counts as not better and is skipped.
              if (up_ok) begin
                state <= WAIT_B;
                down  <= 1'b0;
                trim  <= up_code[4:0];
              end else begin
                state <= WAIT_B;
                down  <= 1'b1;
                trim  <= down_code[4:0];
              end
            end
          end

          WAIT_B: begin
            if (count == CountBits'(W - 1)) begin
              state <= SAMPLE_B;
              count <= '0;
            end
          end

          SAMPLE_B: begin
            if (count == CountBits'(SAMPLE - 1)) begin
              state    <= GUARD;
              sample_b <= 1'b0;
            end
          end

          GUARD: begin
            state  <= STROBE_1;
            strobe <= 1'b1;
          end

          STROBE_1: begin
            state        <= SWAP;
            strobe       <= 1'b0;
            swap         <= 1'b1;
            first_strobe <= cmp;
          end

          SWAP: begin
            state  <= STROBE_2;
            strobe <= 1'b1;
          end

          STROBE_2: begin
            strobe <= 1'b0;
            swap   <= 1'b0;
            count  <= '0;

            if (!better && !down && down_ok) begin
              state    <= WAIT_B;
              down     <= 1'b1;
              trim     <= down_code[4:0];
              sample_b <= 1'b1;
            end else begin
              if (better) code <= trim;

              if (step_index == LastStep) begin
                state  <= FINISHED;
                trim   <= better ? trim : code;
                cal_en <= 1'b0;
                done   <= 1'b1;
              end else begin
                step_index <= step_index + 1'b1;
                sample_a   <= 1'b1;
                sample_b   <= 1'b1;
                if (better) begin
                  state <= SAMPLE_A;
                end else begin
                  state <= WAIT_A;
                  trim  <= code;
                end
              end
            end
          end

          default: begin
            count <= count;
          end
        endcase
      end
    end
  end

endmodule
