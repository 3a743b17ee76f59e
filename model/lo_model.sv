`timescale 1ns/1fs

module lo_model #(parameter string PARAMETERS = "lo_model.par") (
  input  logic       enable,   // supply and references up; low holds the LO still (a dead LO when never raised)
  input  logic [9:0] code,
  output logic       lo);      // high while charging

  localparam int BITS = 10;
  localparam int KEYS = 6 + 2 * BITS + 2;

  // parameters, SI units
  real cap_f;
  real vlow_v;
  real vhigh_v;
  real delay_s;
  real base_charge_a;
  real base_discharge_a;
  real bit_charge_a [0:BITS-1];
  real bit_discharge_a [0:BITS-1];
  real code_tau_s;
  real startup_s;

  // ramp current for a code
  function automatic real charge_current(input logic [9:0] c);
    real i;
    i = base_charge_a;
    for (int k = 0; k < BITS; k++)
      if (c[k]) i = i + bit_charge_a[k];
    return i;
  endfunction

  function automatic real discharge_current(input logic [9:0] c);
    real i;
    i = base_discharge_a;
    for (int k = 0; k < BITS; k++)
      if (c[k]) i = i + bit_discharge_a[k];
    return i;
  endfunction

  // half period = C * (vhigh - vlow) / I + delay
  function automatic real half_period_s(input real current_a);
    return cap_f * (vhigh_v - vlow_v) / current_a + delay_s;
  endfunction

  function automatic real frequency_hz(input logic [9:0] c);
    return 1.0 / (half_period_s(charge_current(c)) + half_period_s(discharge_current(c)));
  endfunction

  // parameter file
  function automatic int key_index(input reg [8*64-1:0] name);
    reg [8*64-1:0] bit_name;
    if (name == "cap_f") return 0;
    if (name == "vlow_v") return 1;
    if (name == "vhigh_v") return 2;
    if (name == "delay_s") return 3;
    if (name == "base_charge_a") return 4;
    if (name == "base_discharge_a") return 5;
    if (name == "code_tau_s") return 6;
    if (name == "startup_s") return 7;
    for (int k = 0; k < BITS; k++) begin
      $sformat(bit_name, "bit%0d_charge_a", k);
      if (name == bit_name) return 8 + k;
      $sformat(bit_name, "bit%0d_discharge_a", k);
      if (name == bit_name) return 8 + BITS + k;
    end
    return -1;
  endfunction

  function automatic string key_name(input int index);
    case (index)
      0: return "cap_f";
      1: return "vlow_v";
      2: return "vhigh_v";
      3: return "delay_s";
      4: return "base_charge_a";
      5: return "base_discharge_a";
      6: return "code_tau_s";
      7: return "startup_s";
      default:
        if (index < 8 + BITS) return $sformatf("bit%0d_charge_a", index - 8);
        else return $sformatf("bit%0d_discharge_a", index - 8 - BITS);
    endcase
  endfunction

  task automatic read_parameters(input string file_name);
    int fd, line_number, fields, index;
    reg [8*256-1:0] line;
    reg [8*64-1:0] name, extra;
    reg [7:0] first;
    real value;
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
      case (index)
        0: cap_f = value;
        1: vlow_v = value;
        2: vhigh_v = value;
        3: delay_s = value;
        4: base_charge_a = value;
        5: base_discharge_a = value;
        6: code_tau_s = value;
        7: startup_s = value;
        default:
          if (index < 8 + BITS) bit_charge_a[index - 8] = value;
          else bit_discharge_a[index - 8 - BITS] = value;
      endcase
    end
    $fclose(fd);
    for (int k = 0; k < KEYS; k++)
      if (!seen[k]) $fatal(1, "lo_model: %0s: missing key %0s", file_name, key_name(k));

    // values that would give no oscillation
    if (!(cap_f > 0.0)) $fatal(1, "lo_model: %0s: cap_f must be positive", file_name);
    if (!(vhigh_v > vlow_v)) $fatal(1, "lo_model: %0s: vhigh_v must exceed vlow_v", file_name);
    if (!(base_charge_a > 0.0 && base_discharge_a > 0.0))
      $fatal(1, "lo_model: %0s: base currents must be positive", file_name);
    for (int k = 0; k < BITS; k++)
      if (bit_charge_a[k] < 0.0 || bit_discharge_a[k] < 0.0)
        $fatal(1, "lo_model: %0s: bit %0d current is negative", file_name, k);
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
