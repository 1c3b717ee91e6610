// tb_exit: ends the Verilator bench with its status, so the closing line is the last one printed
// (Verilator's $finish prints a line of its own after it).
#include <cstdio>
#include <cstdlib>

extern "C" void tb_exit(int code) {
    std::fflush(stdout);
    std::exit(code);
}
