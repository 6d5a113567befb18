#include "kit.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    try {
        std::vector<std::string> words(argv + 1, argv + argc);
        if (words.empty() || words[0] == "help") {
            std::cout << "usage: ecmis COMMAND ...\n";
            return words.empty() ? 2 : 0;
        }
        if (words[0] == "kit" && words.size() == 2) {
            auto kit = ecmis::load_kit(words[1]);
            for (const auto& cell : kit.cells)
                std::cout << cell.name << "\n";
            return 0;
        }
        std::cerr << "ecmis: unknown command " << words[0] << "\n";
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "ecmis: " << error.what() << "\n";
        return 1;
    }
}
