/* Liberty text with one closing brace too many */
library ("text") {
}
}
