#include "verify/verify.h"
#include <iostream>
namespace otsh {
int verify_offgrid(const Config&, const Selection&) { std::cout << "verify offgrid: not built\n"; return 1; }
int verify_replay(const Config&, const Selection&) { std::cout << "verify replay: not built\n"; return 1; }
}
