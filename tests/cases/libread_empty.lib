/* libread_empty.lib : comments and no group */
