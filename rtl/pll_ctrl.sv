module pll_ctrl (
  input  logic       clk_ctl,
  input  logic       rst_n,
  input  logic       fb,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       cal_fail,
  output logic [3:0] band,
  output logic       vco_en,
  output logic       cp_en,
  output logic       preset,
  output logic       pfd_clr,
  output logic       div_rst_n
);
  // lengths in clk_ctl cycles
  localparam int BIAS_CYCLES = 50;
  localparam int STEP_SETTLE = 8;
  localparam int SEARCH_WINDOW = 128;
  localparam int LOCK_WINDOW = 32;
  localparam int PRESET_CYCLES = 8;
  localparam int ACQUIRE_SETTLE = 40;
  localparam int WAKE_CYCLES = 5;
  localparam int DONE_TIMEOUT = 16;

  // fb edges, both counted, at 32 times the reference
  localparam int SEARCH_TARGET = 512;
  localparam int LOCK_TARGET = 128;

  localparam int LOCK_WINDOWS = 4;
  localparam int RETRIES = 2;

  // address 2 is reserved
  localparam logic [3:0] ADDR_CTRL = 4'd0;
  localparam logic [3:0] ADDR_BAND = 4'd1;
  localparam logic [3:0] ADDR_STATUS = 4'd3;
  localparam logic [3:0] ADDR_COUNT_LO = 4'd4;
  localparam logic [3:0] ADDR_COUNT_HI = 4'd5;

  typedef enum logic [3:0] {
    RESET     = 4'd0,
    BIAS_WAIT = 4'd1,
    SEARCH    = 4'd2,
    ACQUIRE   = 4'd3,
    LOCKED    = 4'd4,
    LOST      = 4'd5,
    FAIL      = 4'd6,
    STANDBY   = 4'd7,
    WAKE      = 4'd8
  } state_t;

  typedef enum logic [1:0] {
    A_PRESET = 2'd0,
    A_CLOSE  = 2'd1,
    A_SETTLE = 2'd2,
    A_DETECT = 2'd3
  } acquire_t;

  typedef enum logic [2:0] {
    M_IDLE   = 3'd0,
    M_CLEAR  = 3'd1,
    M_SETTLE = 3'd2,
    M_WINDOW = 3'd3,
    M_WAIT   = 3'd4
  } measure_t;

  // reset release
  logic rst_ctl_n, rst_fb_n;

  reset_sync reset_ctl (.clk(clk_ctl), .rst_n(rst_n), .rst_sync_n(rst_ctl_n));
  reset_sync reset_fb (.clk(fb), .rst_n(rst_n), .rst_sync_n(rst_fb_n));

  // fb edge counter
  logic        counter_clear, counter_enable, counter_done, done_sync;
  logic [10:0] counter_value;

  fb_counter #(.WIDTH(10)) counter (
    .fb(fb), .rst_n(rst_fb_n), .clear(counter_clear), .enable(counter_enable),
    .done(counter_done), .count(counter_value)
  );
  synchroniser done_synchroniser (.clk(clk_ctl), .rst_n(rst_ctl_n), .d(counter_done), .q(done_sync));

  // reference watchdog
  logic heartbeat, stall, stall_sync, stall_ack;

  clock_watchdog #(.LIMIT(8)) watchdog (
    .fb(fb), .rst_n(rst_fb_n), .heartbeat(heartbeat), .ack(stall_ack), .stall(stall)
  );
  synchroniser stall_synchroniser (.clk(clk_ctl), .rst_n(rst_ctl_n), .d(stall), .q(stall_sync));

  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n)
      heartbeat <= 1'b0;
    else
      heartbeat <= ~heartbeat;

  // registers
  logic       ctrl_enable, ctrl_standby, ctrl_auto_recal, ctrl_override;
  logic [3:0] band_reg;
  logic       status_clear;

  assign status_clear = reg_we && reg_addr == ADDR_STATUS && reg_wdata[3];

  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) begin
      ctrl_enable <= 1'b1;
      ctrl_standby <= 1'b0;
      ctrl_auto_recal <= 1'b1;
      ctrl_override <= 1'b0;
      band_reg <= 4'd8;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL: begin
          ctrl_enable <= reg_wdata[0];
          ctrl_standby <= reg_wdata[1];
          ctrl_auto_recal <= reg_wdata[2];
          ctrl_override <= reg_wdata[3];
        end
        ADDR_BAND: band_reg <= reg_wdata[3:0];
        default: ;
      endcase
    end

  // window measurement
  logic        measuring, measure_start, measure_long;
  logic        measure_valid, measure_timeout;
  logic [10:0] measure_count;
  measure_t    measure_phase;
  logic [7:0]  measure_timer;

  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) begin
      measure_phase <= M_IDLE;
      measure_timer <= '0;
      measure_valid <= 1'b0;
      measure_timeout <= 1'b0;
      measure_count <= '0;
      counter_clear <= 1'b1;
      counter_enable <= 1'b0;
    end else begin
      measure_valid <= 1'b0;

      if (!measuring) begin
        measure_phase <= M_IDLE;
        counter_clear <= 1'b1;
        counter_enable <= 1'b0;
      end else begin
        case (measure_phase)
          M_IDLE:
            if (measure_start) begin
              measure_phase <= M_CLEAR;
              measure_timer <= '0;
              counter_clear <= 1'b1;
              counter_enable <= 1'b0;
            end

          M_CLEAR:
            if (measure_timer == 8'd1) begin
              measure_phase <= M_SETTLE;
              measure_timer <= '0;
              counter_clear <= 1'b0;
            end else
              measure_timer <= measure_timer + 1'b1;

          M_SETTLE:
            if (!measure_long || measure_timer == 8'(STEP_SETTLE - 4)) begin
              measure_phase <= M_WINDOW;
              measure_timer <= '0;
              counter_enable <= 1'b1;
            end else
              measure_timer <= measure_timer + 1'b1;

          M_WINDOW:
            if (measure_timer == (measure_long ? 8'(SEARCH_WINDOW - 1) : 8'(LOCK_WINDOW - 1))) begin
              measure_phase <= M_WAIT;
              measure_timer <= '0;
              counter_enable <= 1'b0;
            end else
              measure_timer <= measure_timer + 1'b1;

          M_WAIT:
            if (done_sync) begin
              measure_phase <= M_IDLE;
              measure_valid <= 1'b1;
              measure_timeout <= 1'b0;
              measure_count <= counter_value;
            end else if (measure_timer == 8'(DONE_TIMEOUT - 1)) begin
              measure_phase <= M_IDLE;
              measure_valid <= 1'b1;
              measure_timeout <= 1'b1;
              measure_count <= '0;
            end else
              measure_timer <= measure_timer + 1'b1;

          default: measure_phase <= M_IDLE;
        endcase
      end
    end

  // sequencer
  state_t      state;
  acquire_t    acquire_step;
  logic [7:0]  timer;
  logic [3:0]  search_code, candidate, best_code, kept_code;
  logic [10:0] best_count;
  logic        best_valid, search_final;
  logic [1:0]  bit_index;
  logic [2:0]  good_windows;
  logic [1:0]  retries;
  logic        lock_q, cp_en_q, cal_done, cal_fail_q, loss;

  logic [10:0] distance, best_distance;
  logic        take, fast;
  logic [3:0]  next_code, chosen_code;
  logic        exact;

  assign distance = measure_count > 11'(SEARCH_TARGET) ? measure_count - 11'(SEARCH_TARGET)
                                                       : 11'(SEARCH_TARGET) - measure_count;
  assign best_distance = best_count > 11'(SEARCH_TARGET) ? best_count - 11'(SEARCH_TARGET)
                                                         : 11'(SEARCH_TARGET) - best_count;
  // ties keep the earlier candidate
  assign take = !best_valid || distance < best_distance;
  assign fast = measure_count > 11'(SEARCH_TARGET);
  assign next_code = fast ? candidate : search_code;
  assign chosen_code = take ? candidate : best_code;
  assign exact = !measure_timeout && measure_count == 11'(LOCK_TARGET);

  assign measuring = state == SEARCH || state == LOCKED || (state == ACQUIRE && acquire_step == A_DETECT);
  assign measure_long = state == SEARCH;

  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) begin
      state <= RESET;
      acquire_step <= A_PRESET;
      timer <= '0;
      search_code <= '0;
      candidate <= '0;
      best_code <= '0;
      best_count <= '0;
      best_valid <= 1'b0;
      search_final <= 1'b0;
      bit_index <= '0;
      kept_code <= 4'd8;
      good_windows <= '0;
      retries <= '0;
      measure_start <= 1'b0;
      lock_q <= 1'b0;
      cal_done <= 1'b0;
      cal_fail_q <= 1'b0;
      loss <= 1'b0;
      stall_ack <= 1'b0;
      band <= 4'd8;
      vco_en <= 1'b0;
      cp_en_q <= 1'b0;
      preset <= 1'b1;
      pfd_clr <= 1'b1;
      div_rst_n <= 1'b0;
    end else begin
      measure_start <= 1'b0;
      timer <= timer + 1'b1;

      if (status_clear)
        loss <= 1'b0;
      if (stall_ack && !stall_sync)
        stall_ack <= 1'b0;

      if (!ctrl_enable) begin
        state <= RESET;
        lock_q <= 1'b0;
        cal_done <= 1'b0;
        cal_fail_q <= 1'b0;
        vco_en <= 1'b0;
        cp_en_q <= 1'b0;
        preset <= 1'b1;
        pfd_clr <= 1'b1;
        div_rst_n <= 1'b0;

      end else if (ctrl_standby && state != RESET && state != STANDBY) begin
        state <= STANDBY;
        lock_q <= 1'b0;
        vco_en <= 1'b0;
        cp_en_q <= 1'b0;
        preset <= 1'b1;
        pfd_clr <= 1'b1;
        div_rst_n <= 1'b0;

      end else if (stall_sync && !stall_ack) begin
        // the reference stopped for a while, so counts and phase are void
        stall_ack <= 1'b1;
        loss <= 1'b1;
        lock_q <= 1'b0;
        case (state)
          BIAS_WAIT, SEARCH: begin
            state <= BIAS_WAIT;
            timer <= '0;
            cp_en_q <= 1'b0;
            preset <= 1'b1;
            pfd_clr <= 1'b1;
            div_rst_n <= 1'b0;
          end
          ACQUIRE, LOCKED: begin
            state <= LOST;
            cp_en_q <= 1'b0;
          end
          default: ;
        endcase

      end else begin
        case (state)
          RESET: begin
            timer <= '0;
            retries <= '0;
            if (ctrl_standby)
              state <= STANDBY;
            else begin
              state <= BIAS_WAIT;
              vco_en <= 1'b1;
            end
          end

          BIAS_WAIT:
            if (timer == 8'(BIAS_CYCLES - 1)) begin
              cal_done <= 1'b0;
              cal_fail_q <= 1'b0;
              retries <= '0;
              if (ctrl_override) begin
                cal_done <= 1'b1;
                kept_code <= band_reg;
                band <= band_reg;
                state <= ACQUIRE;
                acquire_step <= A_PRESET;
                timer <= '0;
              end else begin
                state <= SEARCH;
                div_rst_n <= 1'b1;
                search_code <= '0;
                candidate <= 4'b1000;
                band <= 4'b1000;
                bit_index <= 2'd3;
                best_valid <= 1'b0;
                search_final <= 1'b0;
                measure_start <= 1'b1;
              end
            end

          SEARCH:
            if (measure_valid) begin
              best_valid <= 1'b1;
              if (take) begin
                best_code <= candidate;
                best_count <= measure_count;
              end
              search_code <= next_code;

              if (search_final || (bit_index == 2'd0 && next_code != 4'd0)) begin
                cal_done <= 1'b1;
                kept_code <= chosen_code;
                band <= chosen_code;
                state <= ACQUIRE;
                acquire_step <= A_PRESET;
                timer <= '0;
                div_rst_n <= 1'b0;
              end else if (bit_index == 2'd0) begin
                // every code tried was slow, so code 0 gets its own window
                search_final <= 1'b1;
                candidate <= 4'd0;
                band <= 4'd0;
                measure_start <= 1'b1;
              end else begin
                bit_index <= bit_index - 1'b1;
                candidate <= next_code | (4'd1 << (bit_index - 1'b1));
                band <= next_code | (4'd1 << (bit_index - 1'b1));
                measure_start <= 1'b1;
              end
            end

          ACQUIRE:
            case (acquire_step)
              A_PRESET:
                if (timer == 8'(PRESET_CYCLES - 1)) begin
                  acquire_step <= A_CLOSE;
                  preset <= 1'b0;
                  cp_en_q <= 1'b1;
                end

              A_CLOSE: begin
                // the divider's first fb edge comes a few ns after its reset
                // is released, so the PFD clear drops on the same edge
                acquire_step <= A_SETTLE;
                timer <= '0;
                div_rst_n <= 1'b1;
                pfd_clr <= 1'b0;
              end

              A_SETTLE:
                if (timer == 8'(ACQUIRE_SETTLE - 1)) begin
                  acquire_step <= A_DETECT;
                  good_windows <= '0;
                  measure_start <= 1'b1;
                end

              A_DETECT:
                if (measure_valid) begin
                  if (!exact)
                    state <= LOST;
                  else if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
                    state <= LOCKED;
                    lock_q <= 1'b1;
                    retries <= '0;
                    measure_start <= 1'b1;
                  end else begin
                    good_windows <= good_windows + 1'b1;
                    measure_start <= 1'b1;
                  end
                end

              default: acquire_step <= A_PRESET;
            endcase

          LOCKED:
            if (measure_valid) begin
              if (exact)
                measure_start <= 1'b1;
              else begin
                state <= LOST;
                lock_q <= 1'b0;
                loss <= 1'b1;
              end
            end

          LOST:
            if (retries == 2'(RETRIES)) begin
              state <= FAIL;
              cal_fail_q <= 1'b1;
              vco_en <= 1'b1;
              preset <= 1'b0;
              cp_en_q <= 1'b1;
              pfd_clr <= 1'b0;
              div_rst_n <= 1'b1;
            end else begin
              retries <= retries + 1'b1;
              timer <= '0;
              preset <= 1'b1;
              cp_en_q <= 1'b0;
              pfd_clr <= 1'b1;
              if (ctrl_auto_recal && !ctrl_override) begin
                state <= SEARCH;
                div_rst_n <= 1'b1;
                search_code <= '0;
                candidate <= 4'b1000;
                band <= 4'b1000;
                bit_index <= 2'd3;
                best_valid <= 1'b0;
                search_final <= 1'b0;
                measure_start <= 1'b1;
              end else begin
                state <= ACQUIRE;
                acquire_step <= A_PRESET;
                div_rst_n <= 1'b0;
              end
            end

          FAIL: ;

          STANDBY: begin
            timer <= '0;
            if (!ctrl_standby) begin
              retries <= '0;
              vco_en <= 1'b1;
              if (cal_done)
                state <= WAKE;
              else
                state <= BIAS_WAIT;
            end
          end

          WAKE:
            if (timer == 8'(WAKE_CYCLES - 1)) begin
              cal_fail_q <= 1'b0;
              state <= ACQUIRE;
              acquire_step <= A_CLOSE;
              preset <= 1'b0;
              cp_en_q <= 1'b1;
            end

          default: state <= RESET;
        endcase

        // manual band outside the search
        if (ctrl_override && state != SEARCH && state != RESET && state != BIAS_WAIT) begin
          band <= band_reg;
          kept_code <= band_reg;
        end
      end
    end

  assign lock = lock_q & ~stall;
  assign cp_en = cp_en_q & ~stall;
  assign cal_fail = cal_fail_q;

  // register read
  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n)
      reg_rdata <= '0;
    else
      case (reg_addr)
        ADDR_CTRL: reg_rdata <= {4'd0, ctrl_override, ctrl_auto_recal, ctrl_standby, ctrl_enable};
        ADDR_BAND: reg_rdata <= {4'd0, ctrl_override ? band_reg : kept_code};
        ADDR_STATUS: reg_rdata <= {state, loss | stall_sync, cal_fail_q, cal_done, lock_q & ~stall_sync};
        ADDR_COUNT_LO: reg_rdata <= measure_count[7:0];
        ADDR_COUNT_HI: reg_rdata <= {measure_timeout, 4'd0, measure_count[10:8]};
        default: reg_rdata <= '0;
      endcase
endmodule
