// tb_dpi.cpp -- two services of the Verilator run to the harness (DPI-C): the process's CPU
// seconds (cpu_s_per_bit) and where Verilator writes its coverage file at the end (the cover
// property's database; the harness prints the count itself, so by default it goes nowhere).
#include <ctime>
#include "verilated.h"
extern "C" double tb_cpu_s() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }
extern "C" void tb_cov_file(const char* name) { Verilated::threadContextp()->coverageFilename(name); }
