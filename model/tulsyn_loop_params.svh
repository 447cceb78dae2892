// Loop model parameter file

// Values by name
real param [string];

// Check a value's token
// A number is a sign, digits with at most one point, and an optional
// exponent with a sign and digits; nothing else may follow.
function automatic bit number_token(input string token, output real value);
  int index, digits, exponent_digits;
  index = 0;
  digits = 0;
  exponent_digits = 0;
  if (index < token.len() && (token.getc(index) == "+" || token.getc(index) == "-")) index++;
  while (index < token.len() && token.getc(index) >= "0" && token.getc(index) <= "9") begin
    index++;
    digits++;
  end
  if (index < token.len() && token.getc(index) == ".") begin
    index++;
    while (index < token.len() && token.getc(index) >= "0" && token.getc(index) <= "9") begin
      index++;
      digits++;
    end
  end
  if (digits == 0) return 0;
  if (index < token.len() && (token.getc(index) == "e" || token.getc(index) == "E")) begin
    index++;
    if (index < token.len() && (token.getc(index) == "+" || token.getc(index) == "-")) index++;
    while (index < token.len() && token.getc(index) >= "0" && token.getc(index) <= "9") begin
      index++;
      exponent_digits++;
    end
    if (exponent_digits == 0) return 0;
  end
  if (index != token.len()) return 0;
  return $sscanf(token, "%f", value) == 1;
endfunction

// Read the parameter file
function automatic void read_params(input string path);
  int file, line_number;
  string line, tokens [$], token;
  real value;
  file = $fopen(path, "r");
  if (file == 0) $fatal(1, "loop model: cannot open the parameter file %s", path);
  line_number = 0;
  while ($fgets(line, file) != 0) begin
    line_number++;
    tokens.delete();
    token = "";
    for (int index = 0; index < line.len(); index++) begin
      byte character = line.getc(index);
      if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
        if (token.len() > 0) tokens.push_back(token);
        token = "";
      end else begin
        token = {token, string'(character)};
      end
    end
    if (token.len() > 0) tokens.push_back(token);
    if (tokens.size() == 0 || tokens[0].getc(0) == "#") continue;
    if (tokens.size() != 2 || !number_token(tokens[1], value))
      $fatal(1, "loop model: %s line %0d is not 'name number': %s", path, line_number, line);
    if (param.exists(tokens[0]))
      $fatal(1, "loop model: %s line %0d sets %s twice", path, line_number, tokens[0]);
    param[tokens[0]] = value;
  end
  $fclose(file);
  if (line_number == 0) $fatal(1, "loop model: the parameter file %s is empty", path);
endfunction

// Look up a value
function automatic real need(input string name);
  if (!param.exists(name)) $fatal(1, "loop model: the parameter file has no %s", name);
  return param[name];
endfunction

function automatic real positive(input string name);
  real value = need(name);
  if (!(value > 0)) $fatal(1, "loop model: %s must be positive, not %g", name, value);
  return value;
endfunction
