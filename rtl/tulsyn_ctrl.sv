// tulsyn control logic
`timescale 1ns / 1ps

module tulsyn_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [1:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  input  logic        div_out,
  output logic        en,
  output logic        test_en,
  output logic [2:0]  band,
  output logic        lock
);

  localparam int COUNT_WIDTH = 13;
  localparam int TIMER_WIDTH = 12;
  localparam logic [3:0] WINDOW_MIN = 4'd5;
  localparam logic [3:0] WINDOW_MAX = 4'd12;
  localparam logic [3:0] WINDOW_RESET = 4'd10;
  localparam logic [3:0] TOLERANCE_RESET = 4'd1;

  localparam logic [1:0] ADDR_CONTROL = 2'd0;
  localparam logic [1:0] ADDR_BAND = 2'd1;
  localparam logic [1:0] ADDR_COUNTER = 2'd2;
  localparam logic [1:0] ADDR_STATUS = 2'd3;

  function automatic logic [COUNT_WIDTH-1:0] gray_to_binary(input logic [COUNT_WIDTH-1:0] gray);
    logic [COUNT_WIDTH-1:0] binary;
    binary[COUNT_WIDTH-1] = gray[COUNT_WIDTH-1];
    for (int i = COUNT_WIDTH - 2; i >= 0; i = i - 1)
      binary[i] = binary[i+1] ^ gray[i];
    gray_to_binary = binary;
  endfunction

  // Synchronise reset release
  logic [1:0] ref_reset_sync;
  logic [1:0] div_reset_sync;
  logic       ref_rst_n;
  logic       div_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge div_out or negedge rst_n)
    if (!rst_n) div_reset_sync <= 2'b00;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign div_rst_n = div_reset_sync[1];

  // Count div_out edges in Gray code
  logic [COUNT_WIDTH-1:0] div_binary;
  logic [COUNT_WIDTH-1:0] div_gray;
  logic [COUNT_WIDTH-1:0] div_binary_next;

  assign div_binary_next = div_binary + 1'b1;

  always_ff @(posedge div_out or negedge div_rst_n)
    if (!div_rst_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_binary_next;
      div_gray   <= div_binary_next ^ (div_binary_next >> 1);
    end

  // Bring the count into ref_clk
  // The first stage is the only path across the clocks. Gray code changes one bit per edge,
  // so a stage that resolves late costs at most one count in one window.
  logic [COUNT_WIDTH-1:0] gray_meta;
  logic [COUNT_WIDTH-1:0] gray_sync;
  logic [COUNT_WIDTH-1:0] edges;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end

  assign edges = gray_to_binary(gray_sync);

  // Decode register writes
  logic       write_control;
  logic       write_band;
  logic       write_counter;
  logic       restart;
  logic [3:0] window;
  logic [3:0] tolerance;
  logic [3:0] window_written;
  logic [3:0] window_field;

  assign write_control = reg_write && reg_addr == ADDR_CONTROL;
  assign write_band    = reg_write && reg_addr == ADDR_BAND;
  assign write_counter = reg_write && reg_addr == ADDR_COUNTER;
  assign restart       = write_control || write_band || write_counter;

  assign window_field = reg_wdata[3:0];

  always_comb
    if (window_field < WINDOW_MIN)      window_written = WINDOW_MIN;
    else if (window_field > WINDOW_MAX) window_written = WINDOW_MAX;
    else                                window_written = window_field;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      en        <= 1'b0;
      test_en   <= 1'b0;
      band      <= 3'd0;
      window    <= WINDOW_RESET;
      tolerance <= TOLERANCE_RESET;
    end else begin
      if (write_control) {test_en, en} <= reg_wdata[1:0];
      if (write_band) band <= reg_wdata[2:0];
      if (write_counter) begin
        window    <= window_written;
        tolerance <= reg_wdata[7:4];
      end
    end

  // Time the window
  logic [TIMER_WIDTH-1:0] timer;
  logic [TIMER_WIDTH-1:0] timer_last;
  logic                   window_end;

  assign timer_last = TIMER_WIDTH'((TIMER_WIDTH + 1)'(1) << window) - 1'b1;
  assign window_end = timer == timer_last;

  // Difference the count and judge it
  logic [COUNT_WIDTH-1:0] window_start;
  logic [COUNT_WIDTH-1:0] window_count;
  logic [COUNT_WIDTH-1:0] count;
  logic                   count_valid;
  logic [COUNT_WIDTH:0]   expected;
  logic                   near;
  logic                   running;
  logic [2:0]             streak;

  assign window_count = edges - window_start;
  assign expected     = (COUNT_WIDTH + 1)'(1) << window;
  assign near = {1'b0, window_count} + (COUNT_WIDTH + 1)'(tolerance) >= expected
             && {1'b0, window_count} <= expected + (COUNT_WIDTH + 1)'(tolerance);
  assign running = en && !test_en;

  // Lock is the top bit of a streak that saturates at 4, so it comes straight from a register.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      timer        <= '0;
      window_start <= '0;
      count        <= '0;
      count_valid  <= 1'b0;
      streak       <= 3'd0;
    end else if (restart) begin
      timer        <= '0;
      window_start <= edges;
      count_valid  <= 1'b0;
      streak       <= 3'd0;
    end else if (window_end) begin
      timer        <= '0;
      window_start <= edges;
      count        <= window_count;
      count_valid  <= 1'b1;
      if (!(near && running)) streak <= 3'd0;
      else if (!streak[2])    streak <= streak + 1'b1;
    end else begin
      timer <= timer + 1'b1;
    end

  assign lock = streak[2];

  // Read back
  always_comb
    case (reg_addr)
      ADDR_CONTROL: reg_rdata = {14'd0, test_en, en};
      ADDR_BAND:    reg_rdata = {13'd0, band};
      ADDR_COUNTER: reg_rdata = {8'd0, tolerance, window};
      ADDR_STATUS:  reg_rdata = {lock, count_valid, 1'b0, count};
      default:      reg_rdata = 16'd0;
    endcase

endmodule
