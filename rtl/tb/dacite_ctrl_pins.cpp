// ----------------------------------------------------------------------
// dacite_ctrl_pins.cpp   controller pins over standard input and output
// ----------------------------------------------------------------------

#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>

#include "Vdacite_ctrl.h"
#include "verilated.h"

namespace {

const char* const OUTPUTS[] = {"pd_n", "s1",  "s2",  "s3",    "s4",   "step", "strb",
                               "rev",  "amp", "ready", "busy", "done", "err"};
const int BITS = 13;

std::unique_ptr<Vdacite_ctrl> ctrl;
unsigned long edge = 0;
char shown[BITS + 1] = "";
unsigned shown_fwd = ~0u, shown_rev = ~0u;

[[noreturn]] void fail(const std::string& what) {
  std::fprintf(stderr, "dacite_ctrl_pins: %s\n", what.c_str());
  std::exit(2);
}

// ----------------------------------------------------------------------
// Pins
// ----------------------------------------------------------------------

void levels(char* text) {
  const int bits[BITS] = {ctrl->pd_n, ctrl->s1,   ctrl->s2,    ctrl->s3,   ctrl->s4,
                          ctrl->step, ctrl->strb, ctrl->rev,   ctrl->amp,  ctrl->ready,
                          ctrl->busy, ctrl->done, ctrl->err};
  for (int i = 0; i < BITS; i++) text[i] = bits[i] ? '1' : '0';
  text[BITS] = '\0';
}

int output(const char* name) {
  for (int i = 0; i < BITS; i++)
    if (!std::strcmp(name, OUTPUTS[i])) return i;
  fail(std::string("no output ") + name);
}

bool read_line(char* line, int size) {
  std::fflush(stdout);
  if (!std::fgets(line, size, stdin)) return false;
  line[std::strcspn(line, "\r\n")] = '\0';
  return true;
}

// Prints the outputs when they moved, and takes the comparator's
// decision when strb rose.
void report() {
  char now[BITS + 1];
  levels(now);
  unsigned fwd = ctrl->n_fwd, rev = ctrl->n_rev;
  if (!std::strcmp(now, shown) && fwd == shown_fwd && rev == shown_rev) return;

  bool strobe = now[6] == '1' && shown[6] != '1';
  std::printf("e %lu %s %u %u\n", edge, now, fwd, rev);
  std::memcpy(shown, now, sizeof now);
  shown_fwd = fwd;
  shown_rev = rev;
  if (!strobe) return;

  char line[64];
  int value;
  if (!read_line(line, sizeof line)) fail("input closed while a strobe waited for cmp");
  if (std::sscanf(line, "cmp %d", &value) != 1 || (value != 0 && value != 1))
    fail(std::string("expected cmp 0 or 1 after a strobe, got '") + line + "'");
  ctrl->cmp = value;
  ctrl->eval();
}

void set(const char* name, long value) {
  if (!std::strcmp(name, "rst_n")) ctrl->rst_n = value & 1;
  else if (!std::strcmp(name, "pd")) ctrl->pd = value & 1;
  else if (!std::strcmp(name, "start")) ctrl->start = value & 1;
  else if (!std::strcmp(name, "cmp")) ctrl->cmp = value & 1;
  else if (!std::strcmp(name, "d_set")) ctrl->d_set = value & 0x7fff;
  else if (!std::strcmp(name, "pf")) ctrl->pf = value & 1;
  else if (!std::strcmp(name, "stretch")) ctrl->stretch = value & 3;
  else fail(std::string("no input ") + name);
  ctrl->eval();
  report();
}

void run(long edges, int watch, int level) {
  for (long i = 0; i < edges; i++) {
    edge++;
    ctrl->clk = !ctrl->clk;
    ctrl->eval();
    report();
    if (watch >= 0) {
      char now[BITS + 1];
      levels(now);
      if (now[watch] - '0' == level) return;
    }
  }
}

void hold(long count) {
  for (long i = 0; i < count; i++) {
    ctrl->eval();
    report();
  }
}

}  // namespace

// ----------------------------------------------------------------------
// Command loop
// ----------------------------------------------------------------------
// One command a line:
//   set NAME VALUE           rst_n, pd, start, cmp, d_set, pf or stretch
//   run EDGES [NAME VALUE]   clock edges, stopping once output NAME has VALUE
//   hold COUNT               evaluations with the clock stopped
//   quit
// Each command ends with "end EDGE". Every change of the outputs is printed
// as "e EDGE BITS N_FWD N_REV", BITS in the order of OUTPUTS. After a line
// in which strb rose, the next line read must be "cmp VALUE", applied
// before the next edge. Edge 1 is a rising edge of clk.

int main(int argc, char** argv) {
  auto context = std::make_unique<VerilatedContext>();
  context->commandArgs(argc, argv);
  ctrl = std::make_unique<Vdacite_ctrl>(context.get());

  ctrl->clk = 0;
  ctrl->rst_n = 0;
  ctrl->pd = 1;
  ctrl->start = 0;
  ctrl->cmp = 0;
  ctrl->d_set = 0;
  ctrl->pf = 0;
  ctrl->stretch = 0;
  ctrl->eval();
  report();
  std::printf("end %lu\n", edge);

  char line[256], command[16], name[16];
  long number, value;
  while (read_line(line, sizeof line)) {
    int fields = std::sscanf(line, "%15s %ld %15s %ld", command, &number, name, &value);
    if (fields >= 1 && !std::strcmp(command, "quit")) break;
    if (fields >= 1 && !std::strcmp(command, "set")) {
      if (std::sscanf(line, "set %15s %ld", name, &value) != 2) fail(std::string("bad command '") + line + "'");
      set(name, value);
    } else if (fields == 2 && !std::strcmp(command, "run") && number >= 0) {
      run(number, -1, 0);
    } else if (fields == 4 && !std::strcmp(command, "run") && number >= 0) {
      run(number, output(name), value & 1);
    } else if (fields == 2 && !std::strcmp(command, "hold") && number >= 0) {
      hold(number);
    } else {
      fail(std::string("bad command '") + line + "'");
    }
    std::printf("end %lu\n", edge);
  }

  // the model goes before its context
  ctrl->final();
  ctrl.reset();
  return 0;
}
