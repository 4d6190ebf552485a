`timescale 1ns/10ps

module gusq_seq_tb;

  // times in ticks of 0.1 ns
  localparam realtime Tick = 0.1;
  localparam int Period = 250;
  localparam int Setup = 2;
  localparam int Hold = 10;
  localparam int unsigned Seed = 32'h5eed_0001;
  localparam int SoakCycles = 20000;
  localparam int Shown = 10;

  logic clk = 1'b0;
  logic en = 1'b1;
  wire  pwr_on, buf_on, ready;

  gusq_seq dut (
    .clk    (clk),
    .en     (en),
    .pwr_on (pwr_on),
    .buf_on (buf_on),
    .ready  (ready)
  );

  // reference model
  // The gate's latch makes a rising edge count only if en was already high
  // when it came, so the model counts rising clk edges that see en high.
  int counted = 0;

  always @(posedge clk or negedge en)
    if (!en)              counted <= 0;
    else if (counted < 4) counted <= counted + 1;

  wire [2:0] expected = {en, counted >= 2, counted >= 4};
  wire [2:0] observed = {pwr_on, buf_on, ready};

  // comparison
  string names [3] = '{"ready", "buf_on", "pwr_on"};
  bit [2:0] differing = '0;
  int mismatches = 0;
  int timing_errors = 0;
  int coverage_holes = 0;
  longint checks = 0;

  function automatic void check();
    checks++;
    for (int i = 0; i < 3; i++) begin
      bit wrong = observed[i] !== expected[i];
      if (wrong && !differing[i]) begin
        mismatches++;
        if (mismatches <= Shown)
          $display("mismatch at %0.2f ns: %s is %b, model %b (en %b, edges counted %0d)",
                   $realtime, names[i], observed[i], expected[i], en, counted);
      end
      differing[i] = wrong;
    end
  endfunction

  // coverage
  int ready_rises = 0;
  int partial_resets = 0;
  int short_pulses = 0;
  int stops_enabled = 0;
  realtime en_rise = 0;
  realtime ready_rise = 0;

  always @(posedge en) en_rise = $realtime;
  always @(posedge ready) begin
    ready_rise = $realtime;
    ready_rises++;
  end
  always @(negedge en) if (counted >= 1 && counted <= 3) partial_resets++;

  // xorshift32, so that the sequence is the same in every simulator
  int unsigned state = Seed;

  function automatic int draw(input int low, input int high);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return low + int'(state % (high - low + 1));
  endfunction

  // one clock cycle from its rising edge
  // en toggles at the offsets queued in toggles, each outside the window
  // of this rising edge and the next.
  int toggles [$];

  task automatic cycle(input int high, input int low);
    int at = 0;
    int next;
    bit fallen = 0;
    clk = 1'b1;
    #(Tick / 2) check();
    forever begin
      next = high + low;
      if (!fallen) next = high;
      if (toggles.size() > 0 && toggles[0] < next) next = toggles[0];
      #((next - at) * Tick - Tick / 2);
      at = next;
      if (at == high + low) break;
      if (at == high) begin
        clk = 1'b0;
        fallen = 1;
      end
      if (toggles.size() > 0 && toggles[0] == at) begin
        en = !en;
        void'(toggles.pop_front());
      end
      #(Tick / 2) check();
    end
    if (toggles.size() != 0) $fatal(1, "toggle outside its cycle");
  endtask

  task automatic nominal();
    cycle(Period / 2, Period / 2);
  endtask

  function automatic int phase(input int length);
    return draw(Hold, length - Setup);
  endfunction

  task automatic toggle_in(input int high, input int low);
    toggles.push_back(phase(high + low));
    cycle(high, low);
  endtask

  task automatic pulse_in(input int high, input int low);
    int first = draw(Hold, high + low - Setup - 1);
    toggles.push_back(first);
    toggles.push_back(draw(first + 1, high + low - Setup));
    cycle(high, low);
  endtask

  task automatic go_low();
    if (en) toggle_in(Period / 2, Period / 2);
    nominal();
  endtask

  // EN rising at every phase of a 40 MHz clock outside its window
  task automatic sweep_phase();
    for (int at = Hold; at <= Period - Setup; at++) begin
      go_low();
      toggles.push_back(at);
      nominal();
      repeat (4) nominal();
      if (!ready || ready_rise - en_rise < 75.0 || ready_rise - en_rise > 100.0) begin
        timing_errors++;
        if (timing_errors <= Shown)
            $display("ready %0.2f ns after en, risen %0.1f ns after a clk edge",
                   ready_rise - en_rise, at * Tick);
      end
      toggle_in(Period / 2, Period / 2);
    end
  endtask

  // EN low after 0 to 4 counted edges, then high again
  task automatic drop_mid_count();
    repeat (400) begin
      go_low();
      toggle_in(Period / 2, Period / 2);
      repeat (draw(0, 3)) nominal();
      toggle_in(Period / 2, Period / 2);
      repeat (draw(0, 2)) nominal();
      toggle_in(Period / 2, Period / 2);
      repeat (5) nominal();
    end
  endtask

  // EN pulses and dips shorter than a period
  task automatic glitches();
    int rise;
    repeat (400) begin
      go_low();
      short_pulses++;
      case (draw(0, 2))
        0: pulse_in(Period / 2, Period / 2);
        1: begin
          rise = draw(Hold + 1, Period - Setup);
          toggles.push_back(rise);
          nominal();
          toggles.push_back(draw(Hold, rise - 1));
          nominal();
        end
        default: begin
          toggle_in(Period / 2, Period / 2);
          repeat (draw(0, 4)) nominal();
          pulse_in(Period / 2, Period / 2);
        end
      endcase
      repeat (5) nominal();
    end
  endtask

  // CLK stopped high or low with EN high, EN held or moved during the stop
  task automatic stopped_clock();
    int stop;
    repeat (200) begin
      go_low();
      toggle_in(Period / 2, Period / 2);
      repeat (draw(0, 4)) nominal();
      stop = draw(2000, 20000);
      stops_enabled++;
      case (draw(0, 3))
        0: cycle(stop, Period / 2);
        1: cycle(Period / 2, stop);
        2: pulse_in(stop, Period / 2);
        default: pulse_in(Period / 2, stop);
      endcase
      repeat (5) nominal();
    end
  endtask

  // random periods and duty cycles, random EN
  task automatic soak();
    int high, low, count, last;
    repeat (SoakCycles) begin
      high = draw(20, 400);
      low = draw(20, 400);
      if (draw(0, 199) == 0) begin
        if (draw(0, 1) == 0) high = draw(2000, 20000);
        else low = draw(2000, 20000);
      end
      count = draw(0, 9);
      count = count < 6 ? 0 : count < 9 ? 1 : 2;
      last = Hold - 1;
      for (int i = 0; i < count; i++) begin
        last = draw(last + 1, high + low - Setup - (count - 1 - i));
        toggles.push_back(last);
      end
      cycle(high, low);
    end
  endtask

  initial begin
    // a real falling edge on en, so that the flops start cleared
    #(Tick) en = 1'b0;
    #(10 * Tick) check();
    #(100 * Tick);

    sweep_phase();
    drop_mid_count();
    glitches();
    stopped_clock();
    soak();
    go_low();

    if (ready_rises < 1000) coverage_holes++;
    if (partial_resets < 500) coverage_holes++;
    if (short_pulses < 400) coverage_holes++;
    if (stops_enabled < 200) coverage_holes++;

    $display("checks %0d, ready rises %0d, resets mid-count %0d, short pulses %0d, stops %0d",
             checks, ready_rises, partial_resets, short_pulses, stops_enabled);
    $display("mismatches %0d, ready timing errors %0d, coverage holes %0d",
             mismatches, timing_errors, coverage_holes);
    $display("failures = %0d", mismatches + timing_errors + coverage_holes);
    $finish;
  end

endmodule
