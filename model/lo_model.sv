`timescale 1ns/1fs

module lo_model #(parameter string PARAMETERS = "lo_model.par") (
  input  logic       enable,   // supply and references up; low holds the LO still (a dead LO when never raised)
  input  logic [9:0] code,
  output logic       lo);      // high while charging

  localparam int BITS = 10;
  localparam int POWERS = 3;
  localparam int KEYS = 7 + 2 * BITS + 2 * POWERS + 2;

  // parameters, SI units; index 0 is the charge direction, 1 the discharge direction
  real cap_f;
  real overshoot_v;
  real delay_s;
  real vlow_v;
  real vhigh_v;
  real base_a [0:1];
  real bit_a [0:2*BITS-1];
  real power_coefficient [0:2*POWERS-1];
  real code_tau_s;
  real startup_s;

  // ramp current of one direction at a code
  // The bits add up to the array total, in units of the code-0 current, and the current is that
  // total through a polynomial of powers 1 to 4, whose first coefficient is 1.
  function automatic real ramp_current(input int direction, input logic [9:0] c);
    real total, term, shape;
    total = 0.0;
    for (int k = 0; k < BITS; k++)
      if (c[k]) total = total + bit_a[direction * BITS + k];
    total = total / base_a[direction];
    shape = 1.0 + total;
    term = total * total;
    for (int j = 0; j < POWERS; j++) begin
      shape = shape + power_coefficient[direction * POWERS + j] * term;
      term = term * total;
    end
    return base_a[direction] * shape;
  endfunction

  function automatic real charge_current(input logic [9:0] c);
    return ramp_current(0, c);
  endfunction

  function automatic real discharge_current(input logic [9:0] c);
    return ramp_current(1, c);
  endfunction

  // half period = C * (vhigh - vlow + overshoot) / I + delay
  function automatic real half_period_s(input real current_a);
    return cap_f * (vhigh_v - vlow_v + overshoot_v) / current_a + delay_s;
  endfunction

  function automatic real frequency_hz(input logic [9:0] c);
    return 1.0 / (half_period_s(charge_current(c)) + half_period_s(discharge_current(c)));
  endfunction

  // parameter file
  function automatic string key_name(input int index);
    string direction;
    case (index)
      0: return "cap_f";
      1: return "overshoot_v";
      2: return "delay_s";
      3: return "vlow_v";
      4: return "vhigh_v";
      5: return "base_charge_a";
      6: return "base_discharge_a";
      KEYS - 2: return "code_tau_s";
      KEYS - 1: return "startup_s";
      default:
        if (index < 7 + 2 * BITS) begin
          direction = (index < 7 + BITS) ? "charge" : "discharge";
          return $sformatf("bit%0d_%0s_a", (index - 7) % BITS, direction);
        end else begin
          direction = (index < 7 + 2 * BITS + POWERS) ? "charge" : "discharge";
          return $sformatf("%0s_power%0d", direction, (index - 7 - 2 * BITS) % POWERS + 2);
        end
    endcase
  endfunction

  function automatic int key_index(input reg [8*64-1:0] name);
    reg [8*64-1:0] candidate;
    for (int k = 0; k < KEYS; k++) begin
      $sformat(candidate, "%0s", key_name(k));
      if (name == candidate) return k;
    end
    return -1;
  endfunction

  task automatic read_parameters(input string file_name);
    int fd, line_number, fields, index;
    reg [8*256-1:0] line;
    reg [8*64-1:0] name, extra;
    reg [7:0] first;
    real value;
    real values [0:KEYS-1];
    bit seen [0:KEYS-1];

    foreach (seen[k]) seen[k] = 1'b0;
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "lo_model: cannot open parameter file %0s", file_name);
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      // blank lines and comments
      if ($sscanf(line, " %c", first) != 1) continue;
      if (first == "#" || first == "\n" || first == "\r") continue;
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields != 2)
        $fatal(1, "lo_model: %0s line %0d: expected 'name value': %0s", file_name, line_number, line);
      index = key_index(name);
      if (index < 0)
        $fatal(1, "lo_model: %0s line %0d: unknown key %0s", file_name, line_number, name);
      if (seen[index])
        $fatal(1, "lo_model: %0s line %0d: key %0s given twice", file_name, line_number, name);
      seen[index] = 1'b1;
      values[index] = value;
    end
    $fclose(fd);
    for (int k = 0; k < KEYS; k++)
      if (!seen[k]) $fatal(1, "lo_model: %0s: missing key %0s", file_name, key_name(k));

    cap_f = values[0];
    overshoot_v = values[1];
    delay_s = values[2];
    vlow_v = values[3];
    vhigh_v = values[4];
    base_a[0] = values[5];
    base_a[1] = values[6];
    for (int k = 0; k < 2 * BITS; k++) bit_a[k] = values[7 + k];
    for (int j = 0; j < 2 * POWERS; j++) power_coefficient[j] = values[7 + 2 * BITS + j];
    code_tau_s = values[KEYS - 2];
    startup_s = values[KEYS - 1];

    // values that would give no oscillation
    if (!(cap_f > 0.0)) $fatal(1, "lo_model: %0s: cap_f must be positive", file_name);
    if (!(vhigh_v > vlow_v)) $fatal(1, "lo_model: %0s: vhigh_v must exceed vlow_v", file_name);
    if (!(vhigh_v - vlow_v + overshoot_v > 0.0))
      $fatal(1, "lo_model: %0s: overshoot_v leaves no ramp", file_name);
    if (!(base_a[0] > 0.0 && base_a[1] > 0.0))
      $fatal(1, "lo_model: %0s: base currents must be positive", file_name);
    for (int k = 0; k < 2 * BITS; k++)
      if (bit_a[k] < 0.0)
        $fatal(1, "lo_model: %0s: %0s is negative", file_name, key_name(7 + k));
    for (int c = 0; c < 1024; c++)
      if (!(charge_current(10'(c)) > 0.0 && discharge_current(10'(c)) > 0.0))
        $fatal(1, "lo_model: %0s: no ramp current at code %0d", file_name, c);
    if (delay_s < 0.0 || code_tau_s < 0.0 || startup_s < 0.0)
      $fatal(1, "lo_model: %0s: delay_s, code_tau_s and startup_s must not be negative", file_name);
  endtask

  bit parameters_read = 1'b0;

  initial begin
    reg [8*1024-1:0] override;
    if ($value$plusargs("parameters=%s", override)) read_parameters($sformatf("%0s", override));
    else read_parameters(PARAMETERS);
    parameters_read = 1'b1;
  end

  // ramp currents following the code with the lag code_tau_s
  real charge_a, discharge_a;
  realtime last_update;
  logic [9:0] settled_code;
  real settled_charge_a, settled_discharge_a;

  task automatic follow_code;
    real elapsed_s, keep;
    if (code !== settled_code) begin
      settled_code = code;
      settled_charge_a = charge_current(code);
      settled_discharge_a = discharge_current(code);
    end
    elapsed_s = ($realtime - last_update) * 1e-9;
    last_update = $realtime;
    // a residue below 1e-12 of the current is taken as settled, which spares the exponential
    if ($abs(charge_a - settled_charge_a) <= 1e-12 * settled_charge_a &&
        $abs(discharge_a - settled_discharge_a) <= 1e-12 * settled_discharge_a) begin
      charge_a = settled_charge_a;
      discharge_a = settled_discharge_a;
      return;
    end
    keep = (code_tau_s > 0.0) ? $exp(-elapsed_s / code_tau_s) : 0.0;
    charge_a = settled_charge_a + (charge_a - settled_charge_a) * keep;
    discharge_a = settled_discharge_a + (discharge_a - settled_discharge_a) * keep;
  endtask

  // oscillation
  // An unknown code gives an unknown LO for that half period.
  always begin : oscillate
    lo = 1'b0;
    wait (parameters_read && enable === 1'b1);
    #(startup_s * 1e9);
    settled_code = code;
    settled_charge_a = charge_current(code);
    settled_discharge_a = discharge_current(code);
    charge_a = settled_charge_a;
    discharge_a = settled_discharge_a;
    last_update = $realtime;
    forever begin
      follow_code();
      lo = $isunknown(code) ? 1'bx : 1'b1;
      #(half_period_s(charge_a) * 1e9);
      follow_code();
      lo = $isunknown(code) ? 1'bx : 1'b0;
      #(half_period_s(discharge_a) * 1e9);
    end
  end

  always @(negedge enable) disable oscillate;

endmodule
