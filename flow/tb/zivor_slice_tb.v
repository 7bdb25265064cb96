`timescale 1ns / 1ps

module zivor_slice_tb;
  parameter real PERIOD = 10.0;
  parameter real FIRST_EDGE = 5.0;
  // a change of S, or a rise of RST_N, this close to a rising edge may be taken by that edge or the next one
  parameter real WINDOW = 0.2;
  parameter real CHECK_DELAY = 1.0;
  // must lie above rstsync_ad's clear delay and below that delay plus sync2_rb's, so that an enable
  // cleared only through its select synchroniser is caught late
  parameter real ASSERT_DELAY = 0.5;
  parameter [31:0] SEED = 32'd2463534242;
  parameter integer RANDOM_CYCLES = 300;
  parameter integer REPORTED = 12;
  parameter real TIME_LIMIT = 50000.0;

  reg CLK_CTL = 1'b0;
  reg RST_N = 1'b1;
  reg S1 = 1'b0, S2 = 1'b0, S3 = 1'b0;
  wire EN1, EN2, EN3;

  zivor_slice dut (.CLK_CTL(CLK_CTL), .RST_N(RST_N), .S1(S1), .S2(S2), .S3(S3),
                   .EN1(EN1), .EN2(EN2), .EN3(EN3));

  // clock
  integer edges = 0;

  initial begin
    #(FIRST_EDGE);
    forever begin
      CLK_CTL = 1'b1;
      edges = edges + 1;
      #(PERIOD / 2) CLK_CTL = 1'b0;
      #(PERIOD / 2);
    end
  end

  // reference model
  // each copy holds the set of states it may be in, one bit per state {IQ1 of rstsync_ad, its RST_N,
  // IQ1 of sync2_rb, its Q}; a sample inside the window adds both outcomes, and every check keeps
  // only the states that give the EN seen
  reg [15:0] states [1:3];
  reg window_open = 1'b0;
  reg [3:1] select_before, select_moved;
  reg reset_moved;

  initial begin
    states[1] = 16'hffff;
    states[2] = 16'hffff;
    states[3] = 16'hffff;
  end

  function [15:0] advance(input [15:0] from, input [1:0] taken, input [1:0] sampled);
    integer state, value;
    reg first, reset, select_first, select;
    begin
      advance = 16'h0000;
      for (state = 0; state < 16; state = state + 1)
        if (from[state]) begin
          {first, reset, select_first, select} = state[3:0];
          if (taken[0])
            advance[state] = 1'b1;
          if (taken[1])
            for (value = 0; value < 2; value = value + 1)
              if (sampled[value])
                advance[{1'b1, first, reset & value[0], reset & select_first}] = 1'b1;
        end
    end
  endfunction

  // states whose EN is high: RST_N of rstsync_ad and Q of sync2_rb both set
  localparam [15:0] ENABLED = 16'ha0a0;

  function [15:0] giving(input [15:0] from, input enable);
    giving = enable ? from & ENABLED : from & ~ENABLED;
  endfunction

  always @(negedge RST_N) begin
    states[1] = 16'h0001;
    states[2] = 16'h0001;
    states[3] = 16'h0001;
  end

  always @(S1) if (window_open) select_moved[1] = 1'b1;
  always @(S2) if (window_open) select_moved[2] = 1'b1;
  always @(S3) if (window_open) select_moved[3] = 1'b1;
  always @(RST_N) if (window_open) reset_moved = 1'b1;

  always @(posedge CLK_CTL)
    if (!window_open) $fatal(1, "zivor_slice_tb: clock edge outside its sampling window");

  // sampling window around each rising edge; the model steps once it closes
  initial begin : window
    integer copy;
    reg [1:0] sampled;

    #(FIRST_EDGE - WINDOW);
    forever begin
      select_before = {S3, S2, S1};
      select_moved = 3'b000;
      reset_moved = 1'b0;
      window_open = 1'b1;
      #(2 * WINDOW);
      window_open = 1'b0;
      if (RST_N === 1'b1)
        for (copy = 1; copy <= 3; copy = copy + 1) begin
          if (select_moved[copy])
            sampled = 2'b11;
          else
            sampled = select_before[copy] ? 2'b10 : 2'b01;
          states[copy] = advance(states[copy], reset_moved ? 2'b11 : 2'b10, sampled);
        end
      #(PERIOD - 2 * WINDOW);
    end
  end

  // checks
  integer checks = 0, mismatches = 0;
  integer case_checks = 0, case_mismatches = 0, case_either = 0;
  string case_name = "";
  realtime reset_fell = -1000.0;

  task check(input string after);
    integer copy;
    reg enable;
    reg [15:0] kept;
    begin
      for (copy = 1; copy <= 3; copy = copy + 1) begin
        enable = copy == 1 ? EN1 : copy == 2 ? EN2 : EN3;
        kept = (enable === 1'b0 || enable === 1'b1) ? giving(states[copy], enable) : 16'h0000;
        checks = checks + 1;
        case_checks = case_checks + 1;
        if (giving(states[copy], 1'b0) != 16'h0000 && giving(states[copy], 1'b1) != 16'h0000)
          case_either = case_either + 1;
        // on a mismatch the model keeps its own states, so that later checks still judge the netlist against it
        if (kept == 16'h0000) begin
          mismatches = mismatches + 1;
          case_mismatches = case_mismatches + 1;
          if (mismatches <= REPORTED)
            $display("mismatch at %0.3f ns, %s, case %s: EN%0d is %b, the model allows %s",
                     $realtime, after, case_name, copy, enable, allowed(states[copy]));
        end else
          states[copy] = kept;
      end
    end
  endtask

  function string allowed(input [15:0] from);
    reg low, high;
    begin
      low = giving(from, 1'b0) != 16'h0000;
      high = giving(from, 1'b1) != 16'h0000;
      allowed = low && high ? "0 or 1" : low ? "0" : high ? "1" : "nothing";
    end
  endfunction

  always @(posedge CLK_CTL) begin
    #(CHECK_DELAY);
    if ($realtime - reset_fell < ASSERT_DELAY)
      $fatal(1, "zivor_slice_tb: RST_N fell %0.3f ns before an edge check", $realtime - reset_fell);
    check("edge");
  end

  always @(RST_N) begin
    if (RST_N === 1'b0)
      reset_fell = $realtime;
    #(ASSERT_DELAY);
    check(RST_N ? "reset release" : "reset assertion");
  end

  // stimulus helpers
  reg [31:0] streams [0:4];

  task draw(input integer stream, output real fraction);
    reg [31:0] x;
    begin
      x = streams[stream];
      x = x ^ (x << 13);
      x = x ^ (x >> 17);
      x = x ^ (x << 5);
      streams[stream] = x;
      fraction = (x % 32'd100000) / 100000.0;
    end
  endtask

  task start_case(input string name);
    begin
      if (case_name != "")
        $display("case %s: %0d checks, %0d mismatches, %0d allowing either value",
                 case_name, case_checks, case_mismatches, case_either);
      case_name = name;
      case_checks = 0;
      case_mismatches = 0;
      case_either = 0;
    end
  endtask

  // OFFSET after the next rising edge; an offset above PERIOD lands after the edge that follows
  task after_edge(input real offset);
    begin
      @(posedge CLK_CTL);
      #(offset);
    end
  endtask

  task wait_edges(input integer count);
    repeat (count) @(posedge CLK_CTL);
  endtask

  task set_select(input integer copy, input value);
    case (copy)
      1: S1 = value;
      2: S2 = value;
      3: S3 = value;
    endcase
  endtask

  task mid_offset(input integer stream, output real offset);
    real fraction;
    begin
      draw(stream, fraction);
      offset = 1.5 + 8.0 * fraction;
    end
  endtask

  // two-sided offsets around an edge, just outside and inside the window and on it
  real near [0:4];
  initial begin
    near[0] = -0.22;
    near[1] = -0.1;
    near[2] = 0.0;
    near[3] = 0.1;
    near[4] = 0.22;
  end

  // random phase, each line and the reset on a stream of its own
  task automatic random_select(input integer copy, input integer stop);
    real fraction, offset;
    begin
      while (edges < stop) begin
        @(posedge CLK_CTL);
        draw(copy, fraction);
        if (fraction < 0.3) begin
          draw(copy, fraction);
          if (fraction < 0.5)
            offset = PERIOD - 0.3 + 1.2 * fraction;
          else
            offset = 0.3 + 18.8 * (fraction - 0.5);
          #(offset);
          set_select(copy, !(copy == 1 ? S1 : copy == 2 ? S2 : S3));
        end
      end
    end
  endtask

  task random_reset(input integer stop);
    real fraction, offset;
    integer held;
    begin
      while (edges < stop - 8) begin
        @(posedge CLK_CTL);
        draw(4, fraction);
        if (fraction < 0.03) begin
          mid_offset(4, offset);
          #(offset) RST_N = 1'b0;
          draw(4, fraction);
          held = 1 + $rtoi(3.0 * fraction);
          wait_edges(held);
          draw(4, fraction);
          if (fraction < 0.5)
            offset = PERIOD - 0.3 + 1.2 * fraction;
          else
            offset = 0.3 + 18.8 * (fraction - 0.5);
          after_edge(offset); RST_N = 1'b1;
        end
      end
    end
  endtask

  // reset assertion offsets; none may fall in the half nanosecond before an edge check
  real assert_at [0:9];
  initial begin
    assert_at[0] = 4.3;
    assert_at[1] = PERIOD - 0.1;
    assert_at[2] = 0.05;
    assert_at[3] = 0.3;
    assert_at[4] = 1.5;
    assert_at[5] = 9.5;
  end

  // straddle outcome, reported whatever it is
  realtime rose [1:2];
  realtime straddle_from;
  always @(posedge EN1) rose[1] = $realtime;
  always @(posedge EN2) rose[2] = $realtime;

  initial begin : stimulus
    integer index, copy, other, stop;
    real offset;
    reg [3:1] pattern;

    streams[0] = SEED;
    streams[1] = SEED ^ 32'h1234_5678;
    streams[2] = SEED ^ 32'h2345_6789;
    streams[3] = SEED ^ 32'h3456_789a;
    streams[4] = SEED ^ 32'h4567_89ab;
    for (index = 6; index < 10; index = index + 1)
      mid_offset(0, assert_at[index]);

    start_case("reset_assertion");
    #1 {S3, S2, S1} = 3'b111;
    #1 RST_N = 1'b0;
    for (index = 0; index < 10; index = index + 1) begin
      after_edge(6.0); RST_N = 1'b1;
      wait_edges(6);
      after_edge(assert_at[index]); RST_N = 1'b0;
      wait_edges(2);
    end

    start_case("reset_release");
    for (index = 0; index < 10; index = index + 1) begin
      if (index == 5) begin
        after_edge(3.0); {S3, S2, S1} = 3'b110;
      end
      after_edge(PERIOD + near[index % 5]); RST_N = 1'b1;
      wait_edges(7);
      after_edge(4.0); RST_N = 1'b0;
      wait_edges(2);
    end
    for (pattern = 0; pattern < 7; pattern = pattern + 1) begin
      after_edge(3.0); {S3, S2, S1} = pattern;
      wait_edges(2);
      mid_offset(0, offset);
      after_edge(offset); RST_N = 1'b1;
      wait_edges(7);
      after_edge(4.0); RST_N = 1'b0;
      wait_edges(2);
    end
    after_edge(3.0); {S3, S2, S1} = 3'b000;
    after_edge(5.0); RST_N = 1'b1;
    wait_edges(6);

    start_case("select_alone");
    for (copy = 1; copy <= 3; copy = copy + 1) begin
      for (index = 0; index < 6; index = index + 1) begin
        if (index < 5)
          offset = PERIOD + near[index];
        else
          mid_offset(0, offset);
        after_edge(offset); set_select(copy, 1'b1);
        wait_edges(4);
        after_edge(offset); set_select(copy, 1'b0);
        wait_edges(4);
      end
    end

    start_case("select_pairs");
    for (copy = 1; copy <= 3; copy = copy + 1) begin
      other = copy % 3 + 1;
      for (index = 0; index < 6; index = index + 1) begin
        if (index < 5)
          offset = PERIOD + near[index];
        else
          mid_offset(0, offset);
        after_edge(offset);
        set_select(copy, 1'b1);
        set_select(other, 1'b1);
        wait_edges(4);
        after_edge(offset);
        set_select(copy, 1'b0);
        set_select(other, 1'b0);
        wait_edges(4);
      end
    end
    // make-before-break through (1,2), (2,3), (3,1)
    after_edge(3.0); S1 = 1'b1;
    wait_edges(4);
    for (copy = 1; copy <= 3; copy = copy + 1) begin
      other = copy % 3 + 1;
      mid_offset(0, offset);
      after_edge(offset); set_select(other, 1'b1);
      wait_edges(4);
      mid_offset(0, offset);
      after_edge(offset); set_select(copy, 1'b0);
      wait_edges(4);
    end

    start_case("select_all");
    for (index = 0; index < 6; index = index + 1) begin
      if (index < 5)
        offset = PERIOD + near[index];
      else
        mid_offset(0, offset);
      after_edge(offset); {S3, S2, S1} = 3'b111;
      wait_edges(4);
      after_edge(offset); {S3, S2, S1} = 3'b000;
      wait_edges(4);
    end

    // S1 just before an edge and S2 just after it, so that copy 2 takes its select one edge later
    start_case("select_straddle");
    after_edge(PERIOD - 0.1); S1 = 1'b1;
    #0.2 S2 = 1'b1;
    straddle_from = $realtime;
    wait_edges(4);
    if (rose[1] > straddle_from && rose[2] > straddle_from)
      $display("select_straddle: EN2 rose %0.3f ns after EN1", rose[2] - rose[1]);
    else
      $display("select_straddle: EN1 or EN2 did not rise");
    after_edge(PERIOD - 0.1); S2 = 1'b0;
    #0.2 S1 = 1'b0;
    wait_edges(4);

    start_case("random");
    stop = edges + RANDOM_CYCLES;
    fork
      random_select(1, stop);
      random_select(2, stop);
      random_select(3, stop);
      random_reset(stop);
    join
    wait_edges(2);
    after_edge(3.0); RST_N = 1'b1;
    wait_edges(6);

    start_case("");
    $display("zivor_slice_tb: %0d checks, %0d mismatches", checks, mismatches);
    if (mismatches > 0)
      $fatal(1, "zivor_slice_tb: the enables left the reference model");
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "zivor_slice_tb: still running after %0.0f ns", TIME_LIMIT);
  end
endmodule
